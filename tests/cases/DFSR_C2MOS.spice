* DFSR_C2MOS rising-edge D flip-flop with SET_B and RESET_B, clocked inverters with the clock devices at the outputs
*
* A candidate of the DFSR_1 front, kept as a layout case. It has the
* logic of DFSR_1 (see cells/DFSR_1.spice) with two changes: the clock is
* buffered by two inverters, XCP/XCN giving CLKN = !CLK and XBP/XBN giving
* CLKB = !CLKN, and every clocked stage has its clock devices next to its
* output rather than next to the rails. The master's clocked inverter
* XMI* drives XM = !D while CLK is low, the NAND2 XMA* gives
* YM = !(XM & SET_B), and the clocked NAND2 XMK* drives
* XM = !(YM & RESET_B) while CLK is high. The slave's clocked stages XSI*
* and XSK* share XSRP and XSRN and drive XS = !(YM & RESET_B) while CLK is
* high and XS = !(YS & RESET_B) while it is low, the NAND2 XSA* gives
* YS = !(XS & SET_B), and XQP/XQN give Q = !XS. 34 transistors,
* L = 0.15 um: 0.42 um n and 0.55 um p devices, and 0.52 um and 0.79 um
* in the output inverter, as in every candidate.

.subckt DFSR_C2MOS CLK D RESET_B SET_B VGND VNB VPB VPWR Q
XCP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP CLKB CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XBN CLKB CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP2 mp1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMIP1 XM CLKB mp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMIN1 XM CLKN mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN2 mn1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAP1 YM XM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAP2 YM SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMAN1 YM XM ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN2 ma SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKP2 mk YM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKP3 mk RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKP1 XM CLKN mk VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMKN1 XM CLKB mk1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN3 mk1 YM mk2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN2 mk2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP1 XS CLKN sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSIP2 sp1 YM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSKP1 XS CLKB sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSKP2 sp2 YS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSRP XS RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSIN1 XS CLKB sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN2 sn1 YM sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN1 XS CLKN sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN2 sn2 YS sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSRN sn RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAP1 YS XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAP2 YS SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSAN1 YS XS sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAN2 sa SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q XS VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
