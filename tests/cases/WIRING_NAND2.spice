* WIRING_NAND2: a two-input NAND with wiring capacitors written into the netlist, for valley.wiring
* A carries 0.1 fF to VGND, 0.025 fF to B and 0.3 fF to ground, so 0.425 fF in all.
* B carries 0.025 fF to A, 0.04 fF to VPWR and 0.015 fF to MID, so 0.08 fF in all.
.subckt WIRING_NAND2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X2 Y A MID VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 MID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A VGND 1e-16
Cw1 A B 2.5e-17
Cw2 A 0 0.3f
Cw3 B VPWR 4e-17
Cw4 B
+ MID 1.5e-17
Cw5 VPWR VGND 1fF
Cw6 Y MID c=2e-17
.ends WIRING_NAND2
