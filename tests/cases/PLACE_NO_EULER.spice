* PLACE_NO_EULER one complex gate, Y = !(A & (B & C | D & E)), a placement case
*
* The n network is A in series with two parallel stacks (B, C and D, E),
* and the p network is its dual. Each network alone can be walked in one
* gate order, but no order walks both, so the placer needs a diffusion
* break. 10 transistors, L = 0.15 um.

.subckt PLACE_NO_EULER A B C D E VGND VNB VPB VPWR Y
XNA Y A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB m B nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC nb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND m D nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNE nd E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPC p C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPD Y D p VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPE Y E p VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
