* READ_METRES inverter with its lengths given in metres, a refused case
*
* The reader takes widths and lengths in um, so l=1.5e-07 would be a
* length of 1.5e-07 um. It refuses any value under 0.001 um as a unit slip.

.subckt READ_METRES A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=1.5e-07
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=1.5e-07
.ends
