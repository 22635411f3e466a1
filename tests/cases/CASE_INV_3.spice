* CASE_INV_3 inverter of triple drive, Y = !A, a fold case
*
* Three times the devices of INV_1, L = 0.15 um. The n device is 1.56 um
* and folds into three fingers of 0.52 um, the whole n row. The p device
* is 2.37 um and folds into three fingers of 0.79 um.

.subckt CASE_INV_3 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.56 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.37 l=0.15
.ends
