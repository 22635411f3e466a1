* CASE_NAND2_2 two-input NAND of double drive, Y = !(A & B), a fold case
*
* Static CMOS with the library's devices, L = 0.15 um. Every device is
* wider than its row, so each folds into two fingers. The n devices are
* in series through n1 at 1.0 um, two fingers of 0.5 um, and the folder
* folds the stack as a whole, so each finger pair stays a stack through
* n1. The p devices are in parallel at 1.1 um, two fingers of 0.55 um,
* the p width that XOR2_1 uses for its lower gate-induced drain current
* at tt_025C_1v80.

.subckt CASE_NAND2_2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
