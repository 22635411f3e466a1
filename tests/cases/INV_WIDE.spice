* INV_WIDE inverter with the widest devices that fit the rows
*
* The n device fills the n row (0.52 um) and the p device fills the
* p row (0.795 um), so the gate crosses diffusion at the gate margin in
* both rows.

.subckt INV_WIDE A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.795 l=0.15
.ends
