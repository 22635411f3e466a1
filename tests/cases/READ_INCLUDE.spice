* READ_INCLUDE inverter with an .include line inside the subcircuit, a refused case
*
* A cell netlist holds only .subckt, device lines and .ends, so the reader
* refuses the .include line rather than skip it.

.subckt READ_INCLUDE A VGND VNB VPB VPWR Y
.include other.spice
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
