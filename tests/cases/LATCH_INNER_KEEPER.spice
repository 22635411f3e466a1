* LATCH_INNER_KEEPER transparent-high D latch with its keeper fed from an inner inverter, a layout case
*
* Inputs drive gates only and Q comes from a static stage, as in every
* library cell. XGP/XGN make GN from G and XDP/XDN make DN from D. The
* input transmission gate XTP/XTN passes DN to M while G is high. XIP/XIN
* give MB = !M and XKP/XKN give K = !MB, and the feedback transmission
* gate XFP/XFN passes K back to M while G is low. The keeper chain starts
* at M itself rather than at Q, so Q and its load sit outside the loop.
* XQP/XQN give Q = !M, which is D while G is high. 14 transistors,
* L = 0.15 um: 0.42 um n and 0.55 um p devices, and 0.52 um and 0.79 um
* in the output inverter, as INV_1.

.subckt LATCH_INNER_KEEPER D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XIN MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP K MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN K MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP M G K VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFN M GN K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
