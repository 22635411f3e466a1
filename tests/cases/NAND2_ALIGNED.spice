* NAND2_ALIGNED two-input NAND written so that one flip lines up both rows
*
* XN1 has n1 as its drain, so flipping a p device and its n partner
* together is enough to share diffusion in both rows.

.subckt NAND2_ALIGNED A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
