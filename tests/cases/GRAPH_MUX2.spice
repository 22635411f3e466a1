* GRAPH_MUX2 2:1 multiplexer of transmission gates, Y = S ? A1 : A0
*
* An inverter makes SN from S, and two transmission gates pass A0 or A1
* to Y. The second gate writes its n device with drain and source swapped,
* which joins the same two nets. A0 and A1 are on sources and drains, so
* the netlist convention refuses this as a library cell. It is a case for
* the graph stage only.

.subckt GRAPH_MUX2 A0 A1 S VGND VNB VPB VPWR Y
XSP SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XSN SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN0 Y SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y SN A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN1 A1 S Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
