* SWITCH_HELD_FLOAT latch with a side gate that floats in one held state, a refused case
*
* The latch is CASE_LATCH: M follows DN while G is high and the loop
* through K holds it while G is low. A side gate on the storage node makes
* Y = !(M & G), but its p device on G is missing, so with G low and M held
* at 1 neither the n stack nor XYP drives Y. XZP/XZN give Z = !Y. With M
* held at 0, and in every transparent state, Y is driven strong.

.subckt SWITCH_HELD_FLOAT D G VGND VNB VPB VPWR Q Z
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
XYP Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XYN1 Y M S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XYN2 S G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XZP Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XZN Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
