* READ_CASE_DEVICE inverter with the n device named XMN and Xmn, a refused case
*
* SPICE ignores case, so XMN and Xmn are one device named twice.

.subckt READ_CASE_DEVICE A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
