* SWITCH_STORE_FIGHT latch whose storage node fights in one held state, a refused case
*
* The latch is CASE_LATCH with an extra n device XE that pulls M low
* while GN is high. While G is high XE is off and DN drives M. While G is
* low and M holds 0 the loop and XE agree, but once M holds 1 the loop
* through K drives it high against XE, both strong.

.subckt SWITCH_STORE_FIGHT D G VGND VNB VPB VPWR Q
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
XE M GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
