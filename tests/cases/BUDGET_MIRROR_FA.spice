* BUDGET_MIRROR_FA mirror full adder, SUM = A ^ B ^ CIN, COUT = majority of A, B and CIN, a router pass budget case
*
* The 28-transistor mirror adder, the textbook topology of the kit's fa
* cells, in static CMOS with the library's devices, L = 0.15 um:
*   XC*     carry stage, CON = !COUT. Pull-down: A and B in parallel to
*           n1, then CIN to CON, beside the series pair A, B through n2.
*           The pull-up mirrors it through p1 and p2.
*   XS*     sum stage, SN = !SUM. Pull-down: A, B and CIN in parallel to
*           n3, then CON to SN, beside the series stack A, B, CIN through
*           n4 and n5. The pull-up mirrors it through p3, p4 and p5.
*   XO*     output inverters, COUT = !CON and SUM = !SN.
* Every device of the two stages takes the whole row (0.52 um n, 0.79 um
* p), and the output inverters are INV_1's devices.
*
* In ngspice at tt_025C_1v80 both outputs reach their rails in all eight
* input states. valley.build stops it unrouted when the router pass budget
* runs out at its default of 500 passes.
* With --passes 800 it routes at 30 sites (168.6 s in a run of
* 2026-12-20).

.subckt BUDGET_MIRROR_FA A B CIN VGND VNB VPB VPWR COUT SUM
XCN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCN3 CON CIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCN5 CON B n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XCP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XCP3 CON CIN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XCP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XCP5 CON B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSN1 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN2 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN3 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN4 SN CON n3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN5 n4 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN6 n5 B n4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSN7 SN CIN n5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSP1 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP2 p3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP3 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP4 SN CON p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP5 p4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP6 p5 B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSP7 SN CIN p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP1 COUT CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON1 COUT CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP2 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON2 SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
