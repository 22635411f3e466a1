* SWITCH_LATCH transparent-high D latch of transmission gates, an accepted case
*
* XGP/XGN make GN from G and XDP/XDN make DN from D. While G is high the
* gate XIP/XIN passes DN to M; while G is low the gate XFP/XFN closes the
* loop from FB, which XBP/XBN drive from Q. XQP/XQN give Q = !M. With G
* low, M holds either level, and both are driven strong.

.subckt SWITCH_LATCH D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XIN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP M G FB VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFN M GN FB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP FB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN FB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
