* PLACE_CHAIN14 fourteen inverters in a chain, Y = !A, a placement case
*
* Inverter k drives inverter k + 1, so the cell has 14 gate pairs, one
* for each inverter, and 28 transistors. It measures how the column search
* grows with the size of a cell. INV_1 sizes, L = 0.15 um.

.subckt PLACE_CHAIN14 A VGND VNB VPB VPWR Y
XN1 y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN2 y2 y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 y2 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN3 y3 y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP3 y3 y2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN4 y4 y3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP4 y4 y3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN5 y5 y4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP5 y5 y4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN6 y6 y5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP6 y6 y5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN7 y7 y6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP7 y7 y6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN8 y8 y7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP8 y8 y7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN9 y9 y8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP9 y9 y8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN10 y10 y9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP10 y10 y9 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN11 y11 y10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP11 y11 y10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN12 y12 y11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP12 y12 y11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN13 y13 y12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP13 y13 y12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN14 Y y13 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP14 Y y13 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
