* DFSR_1 rising-edge D flip-flop, asynchronous active-low SET_B and RESET_B, Q only
*
* Static master-slave flip-flop with the clock devices next to the rails
* and one clock inverter. Every stage is a static or clocked CMOS gate, so
* no input pin touches a source or drain, and Q comes from an inverter
* outside both storage loops.
*   XCP/XCN     CLKN = !CLK; CLK itself is the other phase
*   XMI*        master input, a clocked inverter: XM = !D while CLK is
*               low, its clock devices XMIP1 and XMIN1 at the rails
*   XMA*        YM = !(XM & SET_B), a NAND2 that is never clocked
*   XMK*        master keeper, a clocked NAND2: XM = !(YM & RESET_B)
*               while CLK is high, its clock devices XMKP1, XMKN1 at the
*               rails
*   XSI*, XSK*  the slave's input and keeper, one clocked NAND2 each
*   XSRP, XSRN  way, sharing the RESET_B devices XSRP and XSRN:
*               XS = !(YM & RESET_B) while CLK is high and
*               XS = !(YS & RESET_B) while CLK is low
*   XSA*        YS = !(XS & SET_B), a NAND2 that is never clocked
*   XQP/XQN     Q = !XS
* 32 transistors, no Q_N.
*
* Set and reset. SET_B low drives YM high through XMAP2 in either clock
* phase, and with it XS low while CLK is high, and drives YS high, and
* with it XS low while CLK is low, so Q rises. RESET_B low drives XS high
* through XSRP in either phase, so Q falls, and drives XM high through the
* master keeper while CLK is high, so that the master holds the reset
* value for the next rising edge.
*   Both asserted: XS is high whatever SET_B does, so Q = 0 at either
*   clock level. Reset wins.
*   RESET_B released first, SET_B still low: Q rises at once, as SET_B
*   alone asserts it.
*   SET_B released first, RESET_B still low: Q stays 0.
*   Both released together: the latch that holds (the slave while CLK is
*   low, the master while CLK is high) has both its nodes high, and they
*   race to the two stable states. No winner is guaranteed, so a model
*   must give X. The function bench reports which level Q took at each
*   corner.
*
* Sizes, L = 0.15 um everywhere. Every nfet_01v8 is 0.42 um, the least W:
* at ss_100C_1v60 its channel leaks about a tenth as much as one of
* 0.52 um. The stacks of three n devices are the master keeper, which
* needs no strength, and the slave's clocked NAND2, which pulls XS low
* for the rising Q, the faster edge. Every pfet_01v8_hvt is 0.55 um,
* where an off device's gate-induced drain current at tt_025C_1v80 is
* lower than at 0.42 um, as in XOR2_1 and FA_1. The output inverter takes
* INV_1's devices, 0.52 um n and 0.79 um p, since it alone drives the
* load.
*
* The front. Four candidates were laid out or simulated, extracted where
* the generator could lay them out, and run on the leakage bench and a
* CLK-to-Q bench (0.15 ns clock transition, 4 fF) at both corners, beside
* the kit's sky130_fd_sc_hd__dfbbp_1 (doc/flipflop.md, 2026-12-20). Mean
* leakage over the held states as a ratio to dfbbp_1's at tt_025C_1v80
* and ss_100C_1v60, and the worst CLK to Q at each corner:
*   this cell             0.63 and 0.79, 0.567 and 0.873 ns, 60 sites
*   DFSR_C2MOS            0.55 and 0.94, 0.711 and 1.185 ns, 79 sites:
*                         clock devices at the outputs, buffered clock
*   DFSR_P42              0.96 and 0.77, 0.662 and 1.100 ns, 60 sites:
*                         this cell with 0.42 um p devices
*   DFSR_TG               not laid out by the generator; transmission
*                         gates with NAND2 feedback
*   dfbbp_1               1 and 1, 0.582 and 0.940 ns, 26 sites of 2.72 um
* This cell is the only laid-out candidate under dfbbp_1 in leakage at
* both corners, and its worst CLK to Q is the lowest of them and under
* dfbbp_1's at both corners. No candidate reaches half of dfbbp_1's
* leakage at ss_100C_1v60.

.subckt DFSR_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
XCP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP1 mp1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMIP2 XM D mp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMIN2 XM D mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN1 mn1 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAP1 YM XM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAP2 YM SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAN1 YM XM ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN2 ma SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKP1 mk CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKP2 XM YM mk VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKP3 XM RESET_B mk VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKN3 XM YM mk1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN2 mk1 RESET_B mk2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN1 mk2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP1 sp1 CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSIP2 XS YM sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSKP1 sp2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSKP2 XS YS sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSRP XS RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSRN XS RESET_B sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN2 sn YM sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN1 sn1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN2 sn YS sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN1 sn2 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAP1 YS XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAP2 YS SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAN1 YS XS sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAN2 sa SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q XS VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
