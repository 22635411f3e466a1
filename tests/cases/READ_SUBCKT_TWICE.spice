* READ_SUBCKT_TWICE inverter defined twice, the second time in lower case, a refused case
*
* SPICE ignores case, so both .subckt lines define one subcircuit. ngspice
* keeps the first definition and ignores the second, so the reader refuses
* the file rather than pick one.

.subckt READ_SUBCKT_TWICE A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends

.subckt read_subckt_twice A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
