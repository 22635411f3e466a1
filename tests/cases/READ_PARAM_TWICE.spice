* READ_PARAM_TWICE inverter whose n device gives its width twice, a refused case
*
* XMN is written w=0.52 and again W=0.42. ngspice takes the last value, so
* the cell would be simulated at 0.42 um. The reader refuses the line
* rather than pick one of the two values.

.subckt READ_PARAM_TWICE A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 W=0.42
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
