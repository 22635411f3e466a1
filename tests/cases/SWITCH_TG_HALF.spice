* SWITCH_TG_HALF transmission gate with its p half missing, a refused case
*
* XAP/XAN invert A onto AN, the n device XT passes AN to M while S is
* high, and XOP/XON give Y = !M. With S=0 nothing drives M, and with S=1
* and A=0 the one on AN reaches M only through the n device, a threshold
* below the rail.

.subckt SWITCH_TG_HALF A S VGND VNB VPB VPWR Y
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT M S AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
