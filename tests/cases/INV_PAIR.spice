* INV_PAIR two inverters in one cell, a routing case
*
* The placer shares the supply column between the two inverters. The
* router keeps every met1 landing, a pin's access landing too, half the
* met1 spacing from the cell's sides, and routing does not settle at any
* of the gate pitches that the build tries (unrouted nets: A1 Y1).

.subckt INV_PAIR A1 A2 VGND VNB VPB VPWR Y1 Y2
XN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN2 Y2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 Y2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
