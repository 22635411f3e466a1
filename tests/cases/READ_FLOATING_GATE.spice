* READ_FLOATING_GATE two-input NAND whose second n gate is on a net that nothing drives, a refused case
*
* The p devices are in parallel on A and B, and the n devices in series
* through n1, as in CASE_NAND2, but XN2 has its gate on G, which is no
* port and no source or drain. G floats, so the reader refuses the cell.

.subckt READ_FLOATING_GATE A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
