* READ_CASE_NAME inverter whose .subckt line spells its name Read_Case_Name, a case-folding case
*
* SPICE ignores case, so the reader finds the subcircuit as READ_CASE_NAME
* or read_case_name and gives it the name as written here.

.subckt Read_Case_Name A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
