* TAP_1 well tie, one site
*
* No devices. The n tap ties the n-well (VPB) to VPWR and the p tap ties
* the substrate (VNB) to VGND through li1, so the layout joins VPB to
* VPWR and VNB to VGND. The taps are 0.17 um wide, the most that one
* 0.46 um site holds with half of difftap.3 kept to each side.

.subckt TAP_1 VGND VNB VPB VPWR
.ends
