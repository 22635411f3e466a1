* CASE_LATCH transparent-high D latch, Q = D while G is high, a layout case
*
* Inputs drive gates only and Q comes from a static stage, as in every
* library cell. XGP/XGN make GN from G and XDP/XDN make DN from D. The
* input transmission gate XTP/XTN passes DN to M while G is high, and the
* feedback transmission gate XFP/XFN passes K to M while G is low, so that
* M keeps its level. XKP/XKN drive K = !Q, and the output inverter XQP/XQN
* gives Q = !M, which is D while G is high. With G low, the loop through
* XFP/XFN holds either level strong. 12 transistors, L = 0.15 um.
*
* The input, clock and feedback inverters and both transmission gates use
* 0.42 um n and 0.55 um p devices. The feedback inverter drives M only
* while the input gate is off, so it needs no ratio against the input
* path. The output inverter is 0.52 um and 0.79 um, as INV_1.

.subckt CASE_LATCH D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP M G K VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFN M GN K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP K Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN K Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
