* CASE_CARRY module III as FA_1 uses it, COUT = (A & !H) | (CIN & H), a layout case
*
* Core: module III of the full adder in "Low-Power Adder Design for
* Nano-Scale CMOS", sections 2 and 5, which gives the carry as
* COUT = A H' + CIN H, a multiplexer selected by H. FA_1 feeds it with A'
* and CIN', so that it makes COUT' = A'H' + CIN'H, and inverts the result.
* This case is that module with those stages. Two transmission gates form
* the multiplexer: XT0P/XT0N pass AN to M while H is low, and XT1P/XT1N
* pass CN to M while H is high, so M = COUT'.
*
* Inputs drive gates only and COUT comes from a static stage, as in every
* library cell. XAP/XAN, XCP/XCN and XHP/XHN make AN, CN and HN from A,
* CIN and H. The output inverter XOP/XON gives COUT = !M. In FA_1, H is
* A ^ B, while here H is an input of its own, so every one of the eight
* states is reached. 14 transistors, L = 0.15 um.
*
* The inner stages use 0.42 um n and 0.55 um p devices, and the output
* inverter 0.52 um and 0.79 um, as INV_1.

.subckt CASE_CARRY A CIN H VGND VNB VPB VPWR COUT
XAP AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XAN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP CN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHP HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XHN HN H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0P M H AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT0N M HN AN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P M HN CN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT1N M H CN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP COUT M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON COUT M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
