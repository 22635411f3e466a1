* GRAPH_AOI21 and-or-invert, Y = !(A1 & A2 | B1), a graph case
*
* The n side is A1 and A2 in series beside B1, and the p side is A1 and A2
* in parallel in series with B1, so the stage on Y is dual through the
* inner nets n1 and pm.

.subckt GRAPH_AOI21 A1 A2 B1 VGND VNB VPB VPWR Y
XP1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP3 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
