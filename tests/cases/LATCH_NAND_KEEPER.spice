* LATCH_NAND_KEEPER transparent-high D latch with a NAND2 keeper and reset, a layout case
*
* Inputs drive gates only and Q comes from a static stage. XGP/XGN make
* GN from G. The NAND2 XAP1/XAP2/XAN1/XAN2 gives DN = !(D & RESET_B), and
* the input transmission gate XTP/XTN passes it to M while G is high. The
* keeper is the NAND2 XKP1/XKP2/XKN1/XKN2, K = !(Q & RESET_B), passed back
* to M by the transmission gate XFP/XFN while G is low. XQP/XQN give
* Q = !M. So Q = D while G is high, Q holds while G is low, and RESET_B
* low drives M high and Q low whatever G does. 16 transistors,
* L = 0.15 um: 0.42 um n and 0.55 um p devices, and 0.52 um and 0.79 um in
* the output inverter.

.subckt LATCH_NAND_KEEPER D G RESET_B VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAP1 DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAP2 DN RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN1 DN D an VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAN2 an RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 K Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKP2 K RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN1 K Q kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 kn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP M G K VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFN M GN K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
