* SWITCH_HELD_FLOAT_LOOP latch whose keeper hangs on a floating side gate, a refused case
*
* As SWITCH_HELD_FLOAT, Y = !(M & G) lacks its p device on G, so Y floats
* while G is low and M holds 1. Here Y also gates XKS, a p device in
* series with the keeper's pull-up XKP, so the level that holds M depends
* on the floating net. With M held at 0, Y is driven high and the keeper
* holds M through XKN.

.subckt SWITCH_HELD_FLOAT_LOOP D G VGND VNB VPB VPWR Q
XGP GN G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XGN GN G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M G DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP M G K VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFN M GN K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKS KS Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKP K Q KS VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XKN K Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XYP Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XYN1 Y M S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XYN2 S G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
