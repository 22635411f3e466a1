* CASE_SUM module II of the adder paper, SUM = H ^ CIN, a layout case
*
* Core: module II, the proposed six-transistor sum circuit of "Low-Power
* Adder Design for Nano-Scale CMOS", section 4. Its figure is not carried
* in the text, so the circuit is reconstructed from what the text says:
* six transistors, two of them in series between each supply and the
* output, and H as the selector, so that the output is the data input
* while H is low and its complement while H is high. That gives a
* transmission gate beside a clocked inverter, both of which pass full
* levels, so the output node is driven strong in every state:
*   XTP, XTN        transmission gate, passes the data CN to M while H is low
*   XUP1, XUP2      series pull-up of the clocked inverter, gates CN and HN
*   XUN2, XUN1      series pull-down of the clocked inverter, gates H and CN
* The data devices XUP1 and XUN1 sit at the rails and the select devices
* XUP2 and XUN2 at M, so the off select device separates M from the data
* stage while the transmission gate drives it. With data CN the core gives
* M = H ^ CN = !(H ^ CIN).
*
* Departure from the paper: module II takes its data on a source and drain
* and needs H and H', while the library's inputs drive gates only. As in
* FA_1, which feeds module II with CIN' to make SUM', XCP/XCN make CN from
* CIN, and XHP/XHN make HN, the complement of the select, from H. H itself
* drives only gates. The output inverter XOP/XON gives SUM = !M = H ^ CIN.
* 12 transistors, L = 0.15 um.
*
* The inverters on H and CIN and the transmission gate use 0.42 um n and
* 0.55 um p devices, as the inner stages of CASE_MUX2. The series devices
* of the clocked inverter take the whole rows (0.52 um n, 0.79 um p),
* since two in series drive M about half as hard as one. The output
* inverter is 0.52 um and 0.79 um, as INV_1.

.subckt CASE_SUM CIN H VGND VNB VPB VPWR SUM
XHP HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XHN HN H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP CN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XCN CN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M H CN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XTN M HN CN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XUP1 pu CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUP2 M HN pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XUN2 M H nd VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XUN1 nd CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP SUM M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XON SUM M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
