* SWITCH_WEAK_STORE_FIGHT latch with a weak keeper and a fight on its storage node, a refused case
*
* As SWITCH_STORE_FIGHT, XE pulls M low while GN is high, but the loop
* closes through the n device XFN alone, which passes a one only weakly.
* While G is low and M holds 1, the weak one from K meets the strong zero
* of XE, so M fights; with M held at 0 the loop and XE agree.

.subckt SWITCH_WEAK_STORE_FIGHT D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN M GN K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP K Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN K Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XE M GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
