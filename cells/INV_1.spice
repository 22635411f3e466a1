* INV_1 inverter, Y = !A
*
* One nfet_01v8 pull-down and one pfet_01v8_hvt pull-up, L = 0.15 um.
* The n device is 0.52 um, the whole n row of the 2.38 um template, and
* the p device is 0.79 um, the p row less one grid step of margin at the
* contact row, so neither is folded and the cell stays three sites wide.
* The p to n ratio of 1.52 is close to the 1.54 of the kit's inv_1
* (1.00 / 0.65 um). Both devices are smaller than the kit's, which
* lowers the input capacitance and the leakage for a somewhat longer
* delay at high load.
* The p device is hvt for low leakage, as in every cell of the library.

.subckt INV_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
