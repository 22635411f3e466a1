* WIRING_GARBLED: a capacitor whose value is no number, for valley.wiring
.subckt WIRING_GARBLED A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
Cw0 A VGND 1e-16
Cw1 A Y 1.2e-1x7
.ends WIRING_GARBLED
