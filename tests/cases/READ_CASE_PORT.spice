* READ_CASE_PORT inverter with the port A written A and a, a refused case
*
* XMN has its gate on A and XMP on a. SPICE ignores case, so the .subckt
* line names port A twice.

.subckt READ_CASE_PORT A a VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
