* READ_FOLD_UNEQUAL inverter whose devices fold into unequal fingers, a fold case
*
* 0.845 um is 169 grid steps of 0.005 um, so the n device takes two fingers
* of 84 and 85 steps (0.42 and 0.425 um). 1.6 um is 320 steps, so the p
* device takes three fingers of 106, 107 and 107 steps (0.53, 0.535 and
* 0.535 um).

.subckt READ_FOLD_UNEQUAL A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.845 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
.ends
