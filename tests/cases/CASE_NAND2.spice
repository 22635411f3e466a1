* CASE_NAND2 two-input NAND, Y = !(A & B), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. The n devices are
* in series through n1 and take 0.52 um, the whole n row, so that the
* stack pulls down about half as fast as INV_1. The p devices are in
* parallel at 0.79 um, as in INV_1.

.subckt CASE_NAND2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
