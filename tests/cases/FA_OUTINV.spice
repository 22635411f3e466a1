* FA_OUTINV full adder with output inverters and no input inverters, a netlist-stage case
*
* FA_1 less XAP/XAN, XBP/XBN and XCP/XCN, with the modules fed A, B and CIN
* themselves. The pins reach sources and drains of the pass devices, which the
* library's convention refuses.

.subckt FA_OUTINV A B CIN VGND VNB VPB VPWR COUT SUM
XP1 H B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 HN B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 HN A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 H HN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 HN B PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTP SUMN H CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN SUMN HN CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XUP2 SP HN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUP1 SUMN CIN SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUN1 SUMN CIN SD VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XUN2 SD H VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT0P COUTN H A VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT0N COUTN HN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P COUTN HN CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT1N COUTN H CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP SUM SUMN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSN SUM SUMN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP COUT COUTN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON COUT COUTN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
