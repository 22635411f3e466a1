* WIDTH_INV inverter with a 0.64 um n device, a refused case
*
* 0.64 um is wider than the 0.52 um n row, and two fingers of it would
* be 0.32 um, under the 0.42 um of nfet_01v8, so it cannot be drawn.

.subckt WIDTH_INV A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
