* XOR2_S2 exclusive OR, X = A ^ B, module I sizing study
*
* XOR2_1 with the n devices of module I, XN1, XN2 and XN3, at 0.52 um,
* the whole n row, in place of 0.42 um. Every other device is as in
* XOR2_1.
*
* The n pass devices charge XNOR to its plateau and XN3 pulls XOR down
* from it, so both set the slow case (B at 0, A falling). At 0.52 um they
* stay in one finger, so the placement needs no more gate columns than
* XOR2_1's, at the cost of the higher channel leakage of a 0.52 um
* nfet_01v8 at ss_100C_1v60.

.subckt XOR2_S2 A B VGND VNB VPB VPWR X
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 XOR BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR BN AN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 XNOR AN BN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP3 XNOR XOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
