* DFSR_P42 DFSR_1 with every p device but the output inverter's at 0.42 um
*
* A sizing candidate of the DFSR_1 front, kept as a layout case. The
* netlist of cells/DFSR_1.spice with each pfet_01v8_hvt of 0.55 um drawn
* at 0.42 um, the least width, and every n device unchanged. 32
* transistors.
.subckt DFSR_P42 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
XCP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP1 mp1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIP2 XM D mp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIN2 XM D mn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN1 mn1 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAP1 YM XM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMAP2 YM SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMAN1 YM XM ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN2 ma SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKP1 mk CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKP2 XM YM mk VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKP3 XM RESET_B mk VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKN3 XM YM mk1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN2 mk1 RESET_B mk2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN1 mk2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP1 sp1 CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSIP2 XS YM sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKP1 sp2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKP2 XS YS sp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSRP XS RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSRN XS RESET_B sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN2 sn YM sn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN1 sn1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN2 sn YS sn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKN1 sn2 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAP1 YS XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSAP2 YS SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSAN1 YS XS sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSAN2 sa SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q XS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XQN Q XS VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
