* XOR2_1 exclusive OR, X = A ^ B
*
* Core: circuit (d) of "Low-Power Adder Design for Nano-Scale CMOS",
* section 3, reconstructed for SKY130 at 1.8 V from its text. It is the
* 10-transistor XOR/XNOR circuit of the cited review of 0.18 um hybrid-CMOS
* full adders with the two series NMOS speed-up devices (for inputs 11)
* removed, which leaves 8 transistors:
*   XP1, XP2  p pass devices, XOR from the inputs when they differ
*   XN1, XN2  n pass devices, XNOR from the inputs when they differ
*   XP3       p feedback pull-up of XNOR, gate on XOR
*   XN3       n feedback pull-down of XOR, gate on XNOR
*   XP4, XP5  series p speed-up pull-up of XNOR for inputs 00, kept
* Those 8 devices are kept unchanged, with the same gate and source nets.
*
* Departure from the paper: the core takes its inputs on sources and
* drains, so a bare core would put its output load and its internal charge
* on the gates that drive A and B, which no timer sees. The library's cells
* have input pins that drive gates only and outputs from static stages, so
* three inverters are added. XAP/XAN and XBP/XBN feed the core with AN and
* BN (A' and B'); the core gives the same XOR and XNOR from A' and B' as
* from A and B. XOP/XON drive X from the XNOR node, so X = !XNOR = A ^ B.
* 14 transistors in all.
*
* Sizes, L = 0.15 um everywhere. Every nfet_01v8 is 0.42 um, the least W:
* at ss_100C_1v60 an off nfet_01v8 of 0.42 um leaks 0.095 pA through its
* channel against 0.69 pA at 0.50 um and 1.56 pA at 0.55 um (one device,
* gmin 1e-15), while its drive per um falls only a few percent. The
* pfet_01v8_hvt devices are 0.55 um, not 0.42 um: at tt_025C_1v80 an off
* one with its gate high and its drain low draws 2.25 pA of gate-induced
* drain current at 0.42 um against 1.41 pA at 0.55 um, and at ss_100C_1v60
* the two widths leak alike (0.66 and 0.70 pA). The series pair XP4, XP5
* and the output pull-up XOP are 0.79 um, the whole p row, because two p
* devices in series set the slow 00 case of the core and XOP drives the
* load; at 0.79 um the gate-induced drain current is 1.46 pA at tt.

.subckt XOR2_1 A B VGND VNB VPB VPWR X
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 XOR BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 XOR AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 XNOR BN AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 XNOR AN BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 XNOR XOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 XOR XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 XNOR BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XOP X XNOR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X XNOR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
