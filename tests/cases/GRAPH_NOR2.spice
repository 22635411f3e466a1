* GRAPH_NOR2 two-input NOR, a graph case
*
* The p devices are in series through the inner net p1 and the n devices
* are in parallel, so the two sides form one dual stage on Y.

.subckt GRAPH_NOR2 A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
