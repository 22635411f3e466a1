* CASE_OAI21 OR-AND-invert, Y = !((A1 | A2) & B1), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. Pull-down: A1 and
* A2 in parallel, in series with B1 through n1, all at 0.52 um. Pull-up:
* the series pair A1, A2 (0.79 um) beside B1 (0.55 um).

.subckt CASE_OAI21 A1 A2 B1 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
