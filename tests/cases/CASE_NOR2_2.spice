* CASE_NOR2_2 two-input NOR of double drive, Y = !(A | B), a fold case
*
* Static CMOS with the library's devices, L = 0.15 um, at twice the widths
* of CASE_NOR2, so every device folds into two fingers. The p devices are
* in series through p1 at 1.58 um, two fingers of 0.79 um, and the stack
* folds as a whole, so each finger pair stays a stack through p1. The n
* devices are in parallel at 0.84 um, two fingers of 0.42 um, the least W.

.subckt CASE_NOR2_2 A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.58 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.58 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
