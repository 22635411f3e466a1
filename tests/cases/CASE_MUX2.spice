* CASE_MUX2 2:1 multiplexer, X = S ? A1 : A0, a layout case
*
* Inputs drive gates only and X comes from a static stage, as in every
* library cell. XSP/XSN make SN from S. XA0P/XA0N and XA1P/XA1N invert
* the data inputs onto A0N and A1N, and two transmission gates pass one
* of them to M: XT0P/XT0N while S is low, XT1P/XT1N while S is high. The
* output inverter XOP/XON gives X = !M. 12 transistors, L = 0.15 um.
*
* The inner stages use 0.42 um n and 0.55 um p devices, and the output
* inverter 0.52 um and 0.79 um, as INV_1.

.subckt CASE_MUX2 A0 A1 S VGND VNB VPB VPWR X
XSP SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSN SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0P A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XA0N A0N A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1P A1N A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XA1N A1N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0P M S A0N VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT0N M SN A0N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P M SN A1N VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XT1N M S A1N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
