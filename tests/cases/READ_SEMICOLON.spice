* READ_SEMICOLON inverter with comments after ';' and '$' on its device lines, a comment case
*
* ngspice reads ';' anywhere on a line, and '$' at its start or after a
* blank, as the start of a comment. The comments name other widths, so the
* cell reads as INV_1 only when they are cut.

.subckt READ_SEMICOLON A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ; w=0.42 was too slow
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79;w=0.55
+ l=0.15 $ w=0.42
.ends
