* FILL_1 filler, one site
*
* No devices and no connections. It carries the rails, the n-well and the
* logic cells' implant and hvtp bands across a one-site gap in a placed row.

.subckt FILL_1 VGND VNB VPB VPWR
.ends
