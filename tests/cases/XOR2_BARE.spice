* XOR2_BARE bare XOR core, a case the netlist convention refuses
*
* The eight devices of the core of XOR2_1 with the same sizes, but without
* the input inverters or the output inverter. A and B drive the sources of
* the pass devices XP1, XP2, XN1 and XN2, and X is the XOR node itself.
* A library cell refuses it because an input pin on a source or drain puts
* the output load and the core's internal charge on the gate that drives
* the pin, which no timer sees (design review S2 and T2).

.subckt XOR2_BARE A B VGND VNB VPB VPWR X
XP1 X B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 XNOR A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 XNOR X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR B PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
