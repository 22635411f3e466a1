* SWITCH_FIGHT p device on A and n device on B to one output, a refused case
*
* XP pulls Y up while A is low and XN pulls it down while B is high. With
* A=0 and B=1 both conduct, which joins VPWR to VGND, and with A=1 and
* B=0 neither does, so Y floats.

.subckt SWITCH_FIGHT A B VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
