* SWITCH_RING ring of three inverters, a refused case
*
* Y drives R1, R1 drives R2 and R2 drives Y, each through an inverter, so
* no level of the ring is stable.

.subckt SWITCH_RING VGND VNB VPB VPWR Y
XAP R1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN R1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN R2 R1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP Y R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XCN Y R2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
