* READ_CASE_NETS inverter whose gate net is written A and a, a case-folding case
*
* SPICE ignores case, so A and a are one net and the cell reads as INV_1.
* The port spelling A is the one that every device takes.

.subckt READ_CASE_NETS A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
