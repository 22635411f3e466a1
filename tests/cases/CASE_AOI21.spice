* CASE_AOI21 AND-OR-invert, Y = !((A1 & A2) | B1), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. Pull-down: the
* series pair A1, A2 (0.52 um) beside B1 (0.42 um). Pull-up: A1 and A2 in
* parallel, in series with B1 through p1, all at 0.79 um.

.subckt CASE_AOI21 A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
