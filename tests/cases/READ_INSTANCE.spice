* READ_INSTANCE buffer made of two instances of an inverter in the same file, a refused case
*
* The reader takes flat transistors only, so it refuses the instance X1 of
* READ_INSTANCE_INV and names the line that defines it.

.subckt READ_INSTANCE_INV A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends

.subckt READ_INSTANCE A VGND VNB VPB VPWR X
X1 A VGND VNB VPB VPWR Y read_instance_inv
X2 Y VGND VNB VPB VPWR X READ_INSTANCE_INV
.ends
