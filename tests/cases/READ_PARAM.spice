* READ_PARAM inverter with a .param line before the subcircuit, a refused case
*
* A cell netlist holds only .subckt, device lines and .ends, so the reader
* refuses the .param line rather than skip it.

.param wn=0.42
.subckt READ_PARAM A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
