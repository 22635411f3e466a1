* XOR2_S5 exclusive OR, X = A ^ B, module I sizing study
*
* XOR2_S4 with the restoring pull-up XP3 at 0.79 um, the whole p row, in
* place of 0.55 um: XN1, XN2 and XN3 in two fingers of 0.42 um (0.84 um),
* every other device as in XOR2_1.
*
* Once XOR has fallen, XP3 completes XNOR from its plateau to the rail, so
* a wider XP3 ends the slow case sooner. XP3 also fights XN1 and XN2
* whenever they pull XNOR low, so it is widened only together with them.

.subckt XOR2_S5 A B VGND VNB VPB VPWR X
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 XOR BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR BN AN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 XNOR AN BN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP3 XNOR XOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
