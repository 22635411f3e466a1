* BUDGET_SCAN_DFF mux-D scan flip-flop, Q = (SCE ? SCD : D) at the rising edge of CLK, a router pass budget case
*
* Inputs drive gates only and Q comes from a static stage, as in every
* library cell. L = 0.15 um.
*   XE*     SCEN = !SCE
*   XA*     scan multiplexer as an AOI22, DM = !(D & SCEN | SCD & SCE)
*   XK*     CLKN = !CLK and CLKB = !CLKN
*   XM*     master latch, open while CLK is low: XM1P/XM1N pass DM to M1,
*           XM2P/XM2N give M2 = !M1, XM3P/XM3N give the keeper net MK =
*           !M2, and XM4P/XM4N pass MK back to M1 while CLK is high
*   XS*     slave latch, open while CLK is high: XS1P/XS1N pass M2 to S1,
*           XS2P/XS2N give S2 = !S1, XS3P/XS3N give SK = !S2, and
*           XS4P/XS4N pass SK back to S1 while CLK is low
*   XQ*     output inverter, Q = !S2
* Each keeper drives its latch node only while the input gate of that
* latch is off, so it needs no ratio against the input path. The AOI22
* and the output inverter take the whole rows (0.52 um n, 0.79 um p), and
* every other device is 0.42 um n and 0.55 um p. 32 transistors.
*
* In ngspice at tt_025C_1v80, over eight clock cycles with SCE at both
* levels, Q took the selected input at each rising edge and held it while
* the inputs changed with CLK low. valley.build stops it unrouted when the
* router pass budget runs out at its default of 500 passes.
* With --passes 800 it routes at 44 sites (147.3 s in a run of
* 2026-12-20).

.subckt BUDGET_SCAN_DFF CLK D SCD SCE VGND VNB VPB VPWR Q
XEP SCEN SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XEN SCEN SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAP1 a1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XAP2 a1 SCEN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XAP3 DM SCD a1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XAP4 DM SCE a1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XAN1 DM D a2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XAN2 a2 SCEN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XAN3 DM SCD a3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XAN4 a3 SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XK1P CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XK1N CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2P CLKB CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XK2N CLKB CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1P M1 CLKB DM VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XM1N M1 CLKN DM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2P M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XM2N M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3P MK M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XM3N MK M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4P M1 CLKN MK VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XM4N M1 CLKB MK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1P S1 CLKN M2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XS1N S1 CLKB M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XS2N S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS3P SK S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XS3N SK S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS4P S1 CLKB SK VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XS4N S1 CLKN SK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
