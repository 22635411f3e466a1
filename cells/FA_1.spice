* FA_1 full adder, SUM = A ^ B ^ CIN, COUT = majority of A, B and CIN
*
* The adder of "Low-Power Adder Design for Nano-Scale CMOS", section 5,
* reconstructed for SKY130 at 1.8 V from its text. It joins three modules:
*   module I    the XOR/XNOR core of section 3, as in XOR2_1: XP1, XP2,
*               XN1, XN2 pass the inputs, XP3 and XN3 restore the two
*               outputs, XP4 and XP5 pull XNOR up for inputs 00. Fed A'
*               and B', it gives H = A ^ B on net H and H' on net HN.
*   module II   the six-transistor sum circuit of section 4: XTP and XTN
*               pass the data while H is low, and the clocked inverter
*               XUP1, XUP2, XUN2, XUN1 (two in series each way) inverts it
*               while H is high. Fed CIN', it gives SUMN = H ^ CIN' = SUM'.
*               The select devices XUP2 and XUN2 sit at the rails and the
*               data devices XUP1 and XUN1 at SUMN, the reverse of the
*               layout case CASE_SUM. Each stack then shares its inner net
*               with its neighbour in a column order that the transmission
*               gate continues in both rows (HN, CN, H over p and n), so
*               the series pairs stay unbroken in the layout.
*   module III  the carry multiplexer of the cited hybrid-CMOS adder,
*               COUT = A H' + CIN H, as two transmission gates: XT0P and
*               XT0N pass A' while H is low, XT1P and XT1N pass CIN' while
*               H is high, so COUTN = A'H' + CIN'H = COUT'.
*
* Departure from the paper: the modules take their data on sources and
* drains, so a bare adder would put its internal charge and its outputs'
* loads on the gates that drive A, B and CIN, which no timer sees. The
* library's input pins drive gates only and its outputs come from static
* stages, so five inverters are added. XAP/XAN, XBP/XBN and XCP/XCN make
* AN, BN and CN, and XSP/XSN and XOP/XON drive SUM and COUT from SUMN and
* COUTN. Module I gives the same H from A' and B' as from A and B, and
* feeding modules II and III with the complements gives the complements of
* the sum and carry, which the output inverters restore. 28 transistors,
* as many as the kit's fa_1.
*
* Sizes, L = 0.15 um everywhere. Module I keeps the sizes of XOR2_1, so
* that the two cells share one sizing: every nfet_01v8 0.42 um, the least
* W, which leaks about a tenth as much through its channel at ss_100C_1v60
* as 0.52 um; pfet_01v8_hvt 0.55 um, where the gate-induced drain current
* of an off device at tt_025C_1v80 is lower than at 0.42 um; the series
* pull-up XP4, XP5 0.79 um, the whole p row. The input inverters and the
* transmission gates of modules II and III use the same 0.42 um n and
* 0.55 um p devices. The series devices of module II's clocked inverter
* take the whole rows (0.52 um n, 0.79 um p), since two in series drive
* SUMN about half as hard as one. The output inverters are INV_1's
* devices, 0.52 um n and 0.79 um p.

.subckt FA_1 A B CIN VGND VNB VPB VPWR COUT SUM
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP CN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 H BN AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP2 H AN BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 HN BN AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 HN AN BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 H HN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 PU AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP5 HN BN PU VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XTP SUMN H CN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN SUMN HN CN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XUP2 SP HN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUP1 SUMN CN SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUN1 SUMN CN SD VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XUN2 SD H VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT0P COUTN H AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT0N COUTN HN AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P COUTN HN CN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT1N COUTN H CN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP SUM SUMN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XSN SUM SUMN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP COUT COUTN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON COUT COUTN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
