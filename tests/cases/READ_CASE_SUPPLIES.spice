* READ_CASE_SUPPLIES inverter with its supplies and models in lower and mixed case, a case-folding case
*
* The supply ports are written vgnd vnb vpb vpwr and the models in upper
* case. The reader gives them the library's spelling, so the cell reads
* exactly as its twin READ_CASE_SUPPLIES_UPPER, apart from the name.

.subckt READ_CASE_SUPPLIES A vgnd vnb vpb vpwr Y
XMN Y A vgnd vnb sky130_fd_pr__NFET_01V8 w=0.52 l=0.15
XMP Y A Vpwr VPB SKY130_FD_PR__PFET_01V8_HVT w=0.79 l=0.15
.ends

.subckt READ_CASE_SUPPLIES_UPPER A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
