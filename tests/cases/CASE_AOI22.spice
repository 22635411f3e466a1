* CASE_AOI22 AND-OR-invert, Y = !((A1 & A2) | (B1 & B2)), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. Pull-down: the
* series pairs A1, A2 and B1, B2 side by side, at 0.52 um. Pull-up: A1
* and A2 in parallel, in series through p1 with B1 and B2 in parallel,
* all at 0.79 um.

.subckt CASE_AOI22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
