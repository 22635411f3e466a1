* READ_OFF_GRID inverter with an n device of 0.4213 um, a refused case
*
* 0.4213 um fits the 0.52 um n row whole, but it is off the 0.005 um grid
* on which the layout is drawn, so the layout could not match it. The
* reader refuses it and names 0.42 and 0.425 um.

.subckt READ_OFF_GRID A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4213 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
