* SWITCH_HELD_FIGHT latch with a side gate that fights in one held state, a refused case
*
* The latch is CASE_LATCH. A side gate on the storage node makes
* Y = !(M & GN), and an extra n device XYE on GN also pulls Y low. While
* G is high, GN is low and XYE is off. While G is low and M is held at 1
* the n stack and XYE agree, but with M held at 0, XYP pulls Y up against
* XYE. XZP/XZN give Z = !Y.

.subckt SWITCH_HELD_FIGHT D G VGND VNB VPB VPWR Q Z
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
XYP1 Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XYP2 Y GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XYN1 Y M S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XYN2 S GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XYE Y GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XZP Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XZN Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
