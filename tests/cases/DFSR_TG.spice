* DFSR_TG rising-edge D flip-flop with SET_B and RESET_B, transmission gates and NAND2 feedback
*
* A candidate of the DFSR_1 front, kept as a layout case. Inputs drive
* gates only and Q comes from a static stage outside the storage loops.
* XCP/XCN and XBP/XBN make CLKN = !CLK and CLKB = !CLKN, and XDP/XDN make
* DN = !D. Master, open while CLK is low: XMTP/XMTN pass DN to XM, the
* NAND2 XMA* gives YM = !(XM & SET_B), the NAND2 XMF* gives
* FM = !(YM & RESET_B), and XMGP/XMGN pass FM back to XM while CLK is
* high. Slave, open while CLK is high: XSTP/XSTN pass FM to XS, the NAND2
* XSA* gives YS = !(XS & SET_B), the NAND2 XSF* gives FS = !(YS & RESET_B),
* and XSGP/XSGN pass FS back to XS while CLK is low. XQP/XQN give
* Q = !XS. RESET_B low drives FM and FS high, so Q is low at either clock
* level and whatever SET_B does; SET_B low drives YM and YS high, so Q is
* high while RESET_B is high. 32 transistors, L = 0.15 um: 0.42 um n and
* 0.55 um p devices, and 0.52 um and 0.79 um in the output inverter, as in
* every candidate.

.subckt DFSR_TG CLK D RESET_B SET_B VGND VNB VPB VPWR Q
XCP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP CLKB CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN CLKB CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTP XM CLKB DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMTN XM CLKN DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAP1 YM XM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAP2 YM SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAN1 YM XM ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN2 ma SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP1 FM YM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMFP2 FM RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMFN1 FM YM mf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN2 mf RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGP XM CLKN FM VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMGN XM CLKB FM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTP XS CLKN FM VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSTN XS CLKB FM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAP1 YS XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAP2 YS SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAN1 YS XS sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAN2 sa SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFP1 FS YS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSFP2 FS RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSFN1 FS YS sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFN2 sf RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSGP XS CLKB FS VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSGN XS CLKN FS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q XS VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
