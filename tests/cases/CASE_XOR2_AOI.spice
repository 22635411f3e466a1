* CASE_XOR2_AOI exclusive OR of a NOR2 and an AOI21, X = A ^ B, a layout case
*
* Static CMOS with the library's devices, L = 0.15 um, 10 transistors.
* The NOR2 stage XP1, XP2, XN1, XN2 gives N = !(A | B). The AOI21 stage
* gives X = !((A & B) | N): its pull-down is the series pair XN3, XN4 on A
* and B beside XN5 on N, and its pull-up is XP3 and XP4 on A and B in
* parallel, in series with XP5 on N through p2. X is high only where one
* input is high, since then N and A & B are both low.
*
* The NOR2 stage has the sizes of CASE_NOR2 (series p at 0.79 um, n at
* 0.42 um) and the AOI21 stage those of CASE_AOI21 (series n at 0.52 um,
* the lone n at 0.42 um, every p at 0.79 um).

.subckt CASE_XOR2_AOI A B VGND VNB VPB VPWR X
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 N B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 X N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN3 X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN5 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
