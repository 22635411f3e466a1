* NAND2 two-input NAND with both drains written on Y, a placement case
*
* The p devices are in parallel and the n devices in series through n1.
* Flipping the p and n rows apart lines both rows up with no diffusion
* break.

.subckt NAND2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
