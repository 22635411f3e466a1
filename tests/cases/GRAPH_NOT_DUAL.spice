* GRAPH_NOT_DUAL stage whose two sides are not complementary, a graph case
*
* The p side is a NAND pull-up (A and B in parallel) and the n side a NOR
* pull-down (A and B in parallel). When A and B differ both sides conduct,
* so the stage on Y is static but not dual.

.subckt GRAPH_NOT_DUAL A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
