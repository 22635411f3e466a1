* LATCH_C2MOS transparent-high D latch of clocked inverters, a layout case
*
* Inputs drive gates only and Q comes from a static stage. XGP/XGN make
* GN from G. The clocked inverter XTP1/XTP2/XTN2/XTN1 drives M = !D while
* G is high, its clock devices next to the rails. XIP/XIN give MB = !M,
* and the clocked inverter XKP1/XKP2/XKN2/XKN1 drives M = !MB while G is
* low, so M keeps its level. XQP/XQN give Q = !M, which is D while G is
* high. 14 transistors, L = 0.15 um: 0.42 um n and 0.55 um p devices,
* and 0.52 um and 0.79 um in the output inverter.

.subckt LATCH_C2MOS D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP1 tp GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTP2 M D tp VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN2 M D tn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTN1 tn G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XIN MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 kp G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKP2 M MB kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN2 M MB kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN1 kn GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
