* SWITCH_XOR2_NO_XP3 XOR2_1 without its restoring pull-up XP3, a refused case
*
* The netlist of XOR2_1 with XP3 removed. With A=0 and B=0 the core's
* inputs AN and BN are both high, and XNOR is pulled up only through the
* n pass devices XN1 and XN2, so it settles a threshold below the rail.
* In XOR2_1 the feedback device XP3 restores it.

.subckt SWITCH_XOR2_NO_XP3 A B VGND VNB VPB VPWR X
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 XOR BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR BN AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 XNOR AN BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
