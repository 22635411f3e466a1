* SWITCH_NOT_DUAL stage whose pull-up and pull-down are not duals, a refused case
*
* The pull-up is that of a NOR (XP1 and XP2 in series) and the pull-down
* that of a NAND (XN1 and XN2 in series). With A=0 and B=1, or A=1 and
* B=0, neither side conducts and Y floats.

.subckt SWITCH_NOT_DUAL A B VGND VNB VPB VPWR Y
XP1 PU A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 NS B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
