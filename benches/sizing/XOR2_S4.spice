* XOR2_S4 exclusive OR, X = A ^ B, module I sizing study
*
* XOR2_1 with the n devices of module I, XN1, XN2 and XN3, in two fingers
* of 0.42 um (0.84 um) in place of one of 0.42 um. Every other device is
* as in XOR2_1.
*
* This joins XOR2_S1 and XOR2_S3: the pass devices bring XNOR to its
* plateau sooner and XN3 pulls XOR down from it harder, in the slow case
* of module I (B at 0, A falling).

.subckt XOR2_S4 A B VGND VNB VPB VPWR X
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 XOR BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR BN AN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 XNOR AN BN VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP3 XNOR XOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
