* XOR2_OUTINV XOR core with an output inverter only, a refused case
*
* The eight-device core of XOR2_1 on A and B, with the output inverter
* XOP, XON from the XNOR node to X and no input inverters (10 devices).
* X now comes from a static stage, but A and B still drive the sources of
* XP1, XP2, XN1 and XN2. With B held at 0 and A rising, the XNOR node
* discharges only through XN2 into B, so the driver of B sets the delay
* (design review T2). The netlist convention refuses it for that input pin.

.subckt XOR2_OUTINV A B VGND VNB VPB VPWR X
XP1 XOR B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 XNOR A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 XNOR XOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR B PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
