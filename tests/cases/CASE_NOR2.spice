* CASE_NOR2 two-input NOR, Y = !(A | B), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. The p devices are
* in series through p1 at 0.79 um, the widest that the p row holds
* unfolded. The n devices are in parallel at 0.42 um, the least W, which
* leaks least at the hot corner.

.subckt CASE_NOR2 A B VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
