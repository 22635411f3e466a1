* CASE_NAND3 three-input NAND, Y = !(A & B & C), a layout case
*
* Static CMOS with the library's devices, L = 0.15 um. The three n devices
* are in series through n1 and n2 at 0.52 um. The p devices are in
* parallel at 0.55 um, which keeps the input capacitance down.

.subckt CASE_NAND3 A B C VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
