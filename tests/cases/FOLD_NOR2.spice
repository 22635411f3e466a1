* FOLD_NOR2 two-input NOR with a wide p stack, a fold case
*
* The p devices are in series through p1. XP1 is 1.4 um and needs two
* fingers of the 0.795 um p row, XP2 is 1.6 um and needs three, so the
* folder gives both three fingers and each finger stays a stack through p1.
* The n devices fit their row and stay whole.

.subckt FOLD_NOR2 A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
