* READ_INSTANCE_OUTSIDE buffer made of two instances of the library's INV_1, a refused case
*
* INV_1 is not defined in this file and is no transistor model, so X1 reads
* as an instance of a subcircuit. The reader takes flat transistors only.

.subckt READ_INSTANCE_OUTSIDE A VGND VNB VPB VPWR X
X1 A VGND VNB VPB VPWR Y INV_1
X2 Y VGND VNB VPB VPWR X INV_1
.ends
