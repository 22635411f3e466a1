* INV_1 with its output held low by a resistor, for the characteriser's missing-measurement test
.subckt INV_1 A VGND VNB VPB VPWR Y
R0 Y VGND 1k
C0 A VGND 1f
.ends
