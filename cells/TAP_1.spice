* TAP_1 well tie, two sites
*
* No devices. The n tap ties the n-well (VPB) to VPWR and the p tap ties
* the substrate (VNB) to VGND through li1, so the layout joins VPB to
* VPWR and VNB to VGND.

.subckt TAP_1 VGND VNB VPB VPWR
.ends
