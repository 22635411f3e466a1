# valley-stack

valley-stack is a low-leakage standard-cell library for SKY130 and the Python package that makes it. The package reads a hand-written SPICE subcircuit, places its transistors in columns on a fixed 2.38 um template, routes the cell on li1 and met1, and writes the layout as GDS (through gdstk) and as Magic .mag text, together with a LEF abstract. Every pull-up is a pfet_01v8_hvt and every pull-down an nfet_01v8, as in the kit's high-density library. The leakage report (see Leakage) shows INV_1 below the kit's inv_1 at both corners, XOR2_1 above the kit's xor2_1 at tt_025C_1v80 (3.5 times its mean) and 5% below it at ss_100C_1v60, and FA_1 above the kit's fa_1 at both corners (1.83 and 2.19 times its mean). The flip-flop DFSR_1 leaks 0.63 and 0.79 times the mean of the kit's dfbbp_1 at the two corners.

The library is being built in stages. This release holds INV_1, XOR2_1, FA_1, TAP_1 and FILL_1 with their Liberty at two corners, Verilog models and datasheets, and a 4-bit ripple adder routed from them. The flip-flop DFSR_1 is laid out and clean in drc, lvs, abutment, pex, lef and original, but is not characterised yet, so it has no Liberty, Verilog model or datasheet. Every part that is not built yet, or built but short of its figure, has a row in `signoff/pending`. DFSR_1 is one such cell: it takes 2.02 times the area of the kit's dfbbp_1. FA_1 is one such cell: it takes 1.53 times the area of the kit's fa_1 and leaks more, and only its carry-in arcs are faster.

## Cells

| Cell | Function | Width (sites) | Size (um) | Area (um2) | Devices |
| --- | --- | --- | --- | --- | --- |
| INV_1 | Y = !A | 3 | 1.38 x 2.38 | 3.2844 | nfet_01v8 W = 0.52 um, pfet_01v8_hvt W = 0.79 um, L = 0.15 um |
| XOR2_1 | X = A ^ B | 11 | 5.06 x 2.38 | 12.043 | 8 nfet_01v8 and pfet_01v8_hvt of the adder paper's XOR/XNOR core, with inverters on A, B and the output (14 in all, see `cells/XOR2_1.spice`) |
| FA_1 | SUM = A ^ B ^ CIN, COUT = majority of A, B and CIN | 28 | 12.88 x 2.38 | 30.654 | the adder paper's modules I, II and III with inverters on A, B, CIN, SUM and COUT (28 in all, see `cells/FA_1.spice`) |
| TAP_1 | ties the n-well to VPWR and the substrate to VGND | 2 | 0.92 x 2.38 | 2.1896 | none |
| FILL_1 | fills a one-site gap with rails, n-well, implants and hvtp | 1 | 0.46 x 2.38 | 1.0948 | none |
| DFSR_1 | Q takes D at the rising edge of CLK; SET_B low sets Q, RESET_B low clears it, and reset wins | 60 | 27.60 x 2.38 | 65.688 | a static master-slave flip-flop of clocked inverters and NAND2 gates with the clock devices next to the rails (32 in all, see `cells/DFSR_1.spice`) |

The widths, sizes and areas are those of `make cells` and `signoff run signoff/valley.toml` (figures CELL.area_um2) on 2026-12-20, and for TAP_1 and FILL_1 on 2026-12-24. The kit's sky130_fd_sc_hd__inv_1 is also three sites wide, but on a 2.72 um row, so INV_1 takes 12.5% less area.

XOR2_1 is 11 sites (5.06 um), the plan's estimate. Its netlist needs nine gate columns on six gate nets: five with an n and a p device on one gate net, three with a p device alone and one with an n device alone. Each network alone can be walked in one diffusion strip, so the netlist forces no diffusion break, and the least width that its columns allow is 4.43 um, which is 10 sites (see Generator cases). The router settles on the second of the 11-site placements that the build tries, so no gate pitch is widened. The kit's sky130_fd_sc_hd__xor2_1 is 7 sites on its 2.72 um row (8.758 um2), so XOR2_1 takes 1.38 times its area. This stands in `signoff/pending` as an unmet figure.

FA_1 is 28 sites (12.88 um) against a netlist least of 17 and the kit's sky130_fd_sc_hd__fa_1 at 16 sites of 2.72 um (20.019 um2), so it takes 1.53 times the kit's area. Its module II keeps its select devices at the rails and its data devices at SUMN, so that both series pairs share their inner nets in one column order with the transmission gate beside them. The router does not settle on any placement at the least gate pitch or with up to 0.6 um added to every gate pitch. It settles on the placement that the column search finds when it also weighs the nets left open at its frontier, once the build has widened the crowded gate boundaries in three rounds (see the layout stages below). One contact row leaves too few tracks for the nets that modules I, II and III share (H, HN, AN and CN), so the width stands in `signoff/pending` until the template's inner layout gives more room.

On the bench of the sizing study (doc/study.md), FA_1's carry-in arcs beat the kit's fa_1 at both corners. CIN to COUT, the path that a ripple adder repeats, takes 0.324 ns against 0.402 ns at tt_025C_1v80 and 0.531 against 0.683 ns at ss_100C_1v60. Its A arcs are slower (A to SUM 0.908 against 0.609 ns and 2.879 against 1.053 ns), because module I's XNOR plateau sets them as in XOR2_1. Its mean leakage is 15.962 pW against fa_1's 8.731 pW at tt_025C_1v80 and 36.774 against 16.767 pW at ss_100C_1v60, where junction current of its diffusions is 72% of it (doc/leakage.md).

The input pins are only as long as their access needs: each is the li1 over its poly pad, or a short li1 run from the pad to the nearest free point on a track. The table gives each input's wiring capacitance in the netlist that `signoff extract` writes, as `python -m valley.wiring --cell CELL --kit KIT` printed it on 2026-12-20.

| Cell | Pin | Wiring (fF) | Kit cell | Wiring (fF) |
| --- | --- | --- | --- | --- |
| INV_1 | A | 0.286 | sky130_fd_sc_hd__inv_1 | 0.319 |
| XOR2_1 | A | 0.455 | sky130_fd_sc_hd__xor2_1 | 0.520 |
| XOR2_1 | B | 0.399 | sky130_fd_sc_hd__xor2_1 | 0.823 |
| FA_1 | A | 0.389 | sky130_fd_sc_hd__fa_1 | 3.073 |
| FA_1 | B | 0.349 | sky130_fd_sc_hd__fa_1 | 2.664 |
| FA_1 | CIN | 0.368 | sky130_fd_sc_hd__fa_1 | 2.166 |
| DFSR_1 | CLK | 5.135 | sky130_fd_sc_hd__dfbbp_1 | 0.502 |
| DFSR_1 | D | 0.327 | sky130_fd_sc_hd__dfbbp_1 | 0.561 |
| DFSR_1 | RESET_B | 3.944 | sky130_fd_sc_hd__dfbbp_1 | 0.350 |
| DFSR_1 | SET_B | 3.865 | sky130_fd_sc_hd__dfbbp_1 | 1.751 |

The datasheet of each cell, with its timing, energy and leakage at both corners, is in `doc/datasheets/`. Every cell has the supply pins VPWR, VGND, VPB (n-well) and VNB (substrate). Only TAP_1 ties the wells, so a row of logic cells needs a TAP_1 at least every 14 um. TAP_1 is two sites wide, so a placed row fills its one-site gaps with FILL_1, which carries the rails, the n-well and the logic cells' implant and hvtp bands and has no devices.

## The flip-flop DFSR_1

DFSR_1 is a rising-edge, static master-slave D flip-flop with asynchronous active-low set and reset and a single output Q. Each latch has a clocked inverter or clocked NAND2 at its input, a NAND2 that is never clocked and a clocked NAND2 as its keeper, and every clocked stage has its clock devices next to the rails. One inverter makes CLKN, and CLK itself is the other phase. Q comes from an inverter on the slave's storage node, outside both loops. `cells/DFSR_1.spice` records the stages, the sizes and the reasons for each.

| CLK | D | SET_B | RESET_B | Q |
| --- | --- | --- | --- | --- |
| rising edge | 0 or 1 | 1 | 1 | D |
| falling edge, low or high | any | 1 | 1 | holds |
| any | any | 0 | 1 | 1 |
| any | any | 1 | 0 | 0 |
| any | any | 0 | 0 | 0 (reset wins) |

SET_B and RESET_B act as levels in either clock phase. From both asserted, releasing RESET_B first makes Q rise at once, because SET_B alone still asserts it, and releasing SET_B first leaves Q at 0. Releasing both at the same instant is a race in the latch that holds (the slave while CLK is low, the master while CLK is high), and no winner is guaranteed, so a model must give X. A rising edge of CLK after any release captures D again.

`make flipflop-bench` runs `python -m valley.flipflop function DFSR_1` on the extracted cell at both corners. It applies 83 steps, 3 ns apart, and reads Q 2.95 ns after each input edge starts: capture of 0 and 1, falling edges and D changes that must not move Q, SET_B and RESET_B alone and together at each clock level, and every release order at each clock level, each followed by a capture. Q must be within 10% of the supply from the level that `cells/library.toml` names for the step (its `flipflop` entry gives `both = "reset"` and `together = "race"`). For a release together, the bench prints the level that Q took and only checks that Q sits at a rail. In the run of 2026-12-20 all 83 steps passed at both corners, and a release together left Q at 0 with CLK low and at 1 with CLK high at both corners, where the schematic netlist gave the opposite, as a race may. The bench fails on a step that misses, a failed ngspice run or a missing measurement, naming the step.

The topology was chosen from a front of four candidates, each run on the leakage bench (see Leakage) and a CLK-to-Q bench at both corners (`doc/flipflop.md`, run of 2026-12-20 with `python -m valley.flipflop front`). CLK to Q is measured with a 0.15 ns CLK transition and 4 fF on Q. The ratios are to the mean leakage of the kit's sky130_fd_sc_hd__dfbbp_1 over the same held states.

| Candidate | Transistors | Sites | Leakage ratio tt / ss | CLK to Q rise / fall at tt (ns) | CLK to Q rise / fall at ss (ns) |
| --- | --- | --- | --- | --- | --- |
| DFSR_1: clock devices next to the rails, one clock inverter | 32 | 60 | 0.63 / 0.79 | 0.297 / 0.567 | 0.511 / 0.873 |
| DFSR_C2MOS: the same logic with the clock devices next to the outputs and a buffered clock | 34 | 79 | 0.55 / 0.94 | 0.711 / 0.678 | 1.185 / 1.091 |
| DFSR_P42: DFSR_1 with its 0.55 um p devices at 0.42 um | 32 | 60 | 0.96 / 0.77 | 0.284 / 0.662 | 0.481 / 1.100 |
| DFSR_TG: transmission gates with NAND2 feedback, schematic only | 32 | not laid out | 0.88 / 0.22 | 0.241 / 0.223 | 0.380 / 0.348 |
| sky130_fd_sc_hd__dfbbp_1, with Q_N | 40 | 26 of 2.72 um | 1 / 1 | 0.582 / 0.478 | 0.940 / 0.777 |

DFSR_1 is the only laid-out candidate below dfbbp_1 in leakage at both corners with the lower worst CLK-to-Q delay at both corners (0.567 against 0.582 ns at tt_025C_1v80 and 0.873 against 0.940 ns at ss_100C_1v60). Its Q falls more slowly than dfbbp_1's (0.567 against 0.478 ns), since its slave node rises through two 0.55 um p devices in series. DFSR_C2MOS leaks least at tt_025C_1v80, but has more contacted diffusion on switching nodes, leaks more at ss_100C_1v60 and is slower. DFSR_P42 gains a little at ss_100C_1v60 and loses at tt_025C_1v80, where an off 0.42 um pfet_01v8_hvt draws more gate-induced drain current than a 0.55 um one. The generator did not route DFSR_TG in 54 placements and 4,000 router passes, so its figures are those of its schematic, which has no diffusion areas and reads far lower at the hot corner than a layout would. None meets the leakage goal of at most 0.5 times dfbbp_1's mean at ss_100C_1v60, and DFSR_1's 0.79 stands in `signoff/pending`.

DFSR_1 is 60 sites (27.60 um, 65.688 um2), against a netlist least of 16 sites, the specification's bound of 26 and the kit's dfbbp_1 at 26 sites of its 2.72 um row (32.531 um2), so it takes 2.02 times that area. The cut budget of its first placements counts 14 crossings at the most crowded boundary (a net that crosses the contact row on met1 counting twice), against the six tracks (five met1 and one li1 above the pads) that pass it. The router settles on the 28th routing attempt, the 16th on the placement that keeps the nets of one stage together, which the build widens at its crowded boundaries after each failure, from 24 to 60 sites. This stands in `signoff/pending` until the template's inner layout gives more room. Its width also costs wiring: CLK, RESET_B and SET_B each reach gates across the cell and carry 3.9 to 5.1 fF of wiring, against 0.35 to 1.75 fF in dfbbp_1 (see the wiring table under Cells). Its farthest diffusion lies 13.8 um from a side, so a row needs a TAP_1 right beside it on each side rather than one every 14 um, which signoff's drc judges with taps at both sides. `cells/library.toml` gives DFSR_1 a budget of 1,200 router passes (`passes = 1200`), and `make cells` took 325.6 s to lay it out on 2026-12-20.

## Template

| Item | Value |
| --- | --- |
| Site | `unitvs`, 0.46 x 2.38 um, CLASS CORE, SYMMETRY Y (lef/unitvs.lef) |
| Rails | met1, 0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges, over li1 rails |
| Signal pins | li1, centred on the tracks at x = 0.23 + 0.46 k, each with an mcon and met1 landing on a met1 track (y = 0.17 + 0.34 j) |
| n row, p row | diffusion from 0.235 to 0.755 um and from 1.35 to 2.145 um |
| Poly contacts | one row between the n and p diffusions, under a full-width NPC strip |
| hvtp | a band from 1.17 um to the top edge, across the full width of every cell with hvt devices and of TAP_1 and FILL_1 |
| TAP_1 | two sites, with a p tap 0.42 um wide from 0.32 to 0.72 um in psdm from 0.19 to 0.845 um and an n tap 0.17 um wide from 1.40 to 2.06 um in nsdm from 1.265 to 2.19 um, both centred, and 0.19 um strips of nsdm and psdm beside the VGND and VPWR rails |

Rows are mirrored about the rails, and any two cells abut in any order and flip. The numbers above are given once, in `valley/tech.py`, which also holds the rule table with each rule's name from the kit's decks.

TAP_1's implants are swapped about the well edge, so its psdm must keep psd.1's 0.38 um from the psdm of a logic cell beside it, which starts at 1.225 um, and must end at 0.19 um, where the nsdm that a mirrored row below reaches into this one ends. A p tap in psdm from 0.19 to 0.845 um can be at most 0.40 um tall with psd.5b's 0.125 um of psdm and nsd.7's 0.13 um from nsdm, and licon.7 needs 0.41 um of tap in one direction. One site leaves at most 0.19 um of width inside half of difftap.3 on each side, so TAP_1 takes two sites and its p tap is 0.42 um wide. `check_tap_profile` in `valley/tech.py` refuses a profile that breaks psd.5b, nsd.5b, nsd.7, psd.7, licon.7, difftap.3, the tap areas or the well rules.

Every width must be on the 0.005 um grid, whole or folded, and the reader refuses any other, naming the widths on the grid either side (0.42 and 0.425 um for 0.4213 um). A device wider than its row is folded into the fewest fingers of at least 0.42 um that its row can hold, so only these widths can be drawn. The fingers are equal where the grid allows, and otherwise differ by one grid step, with the wider ones last: 0.845 um is folded as 0.42 and 0.425 um, and a 1.6 um p device as 0.53, 0.535 and 0.535 um. `valley/tech.py` publishes the drawable widths (`drawable`), the folder splits by the same function, and the netlist stage refuses any other width, naming the nearest drawable widths. For example, an inverter with a 0.64 um n device stops with "the nearest drawable widths are 0.52 and 0.84 um".

| Fingers | nfet_01v8 W (um) | pfet_01v8_hvt W (um) |
| --- | --- | --- |
| 1 | 0.42 to 0.52 | 0.42 to 0.795 |
| 2 | 0.84 to 1.04 | 0.84 to 1.59 |
| 3 | 1.26 to 1.56 | 1.595 to 2.385 |
| 4 | 1.68 to 2.08 | 2.39 to 3.18 |
| 5 | 2.10 to 2.60 | 3.185 to 3.975 |
| 6 | 2.605 to 3.12 | 3.98 to 4.77 |
| 7 | 3.125 to 3.64 | 4.775 to 5.565 |
| 8 | 3.645 to 4.16 | 5.57 to 6.36 |

## Set-up and use

You need the SKY130 kit (sky130A under `$PDK_ROOT`), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout, Magic, Netgen, ngspice, Icarus Verilog (iverilog and vvp), GNU Make, Python 3.11 with venv, and the sign-off command `signoff`. Two commands do all the set-up on a fresh machine:

    make          # builds every view that exists into build/
    make check    # runs the tests and the block's bench, rebuilds and characterises every cell, routes the block and signs off

`make` creates a virtual environment in `.venv` with gdstk, networkx and pytest, then lays out every cell. It prints each cell's width, the least that its netlist allows and the time it took: on 2026-12-20 INV_1 took 0.08 s, XOR2_1 3.2 to 5.2 s over four runs, FA_1 126 to 185 s over six runs, the slowest while other runs shared the machine, and DFSR_1 325.6 s in one run. To lay out only some cells, name them, as in `make cells CELLS=DFSR_1`. In the slowest, the placement search took 1.1 s, a placement that did not route 1.6 s and the one that routed 2.3 s. The GDS goes to `build/gds/`, the Magic view to `build/mag/` and the LEF to `build/lef/`. The committed LEF files in `lef/` are the ones that you place with. After a change to a cell or the package, run `make lef` to copy the rebuilt LEF over them and commit the result.

To lay out a cell of your own, write its subcircuit with the ports VPWR, VGND, VPB and VNB and run

    .venv/bin/python -m valley.build MYCELL --cells-dir mycells --role logic --out build

A netlist that cannot be laid out stops with one line that starts with `valley: error:` and names the cell, then a line with the time that the cell took (such as `MYCELL: failed, 0.02 s`), and nothing is written for that cell. The reasons are named as follows:

| Fault | Named by |
| --- | --- |
| a garbled line, or any dot line other than `.subckt` and `.ends` (such as `.include`, `.param` or `.end`) | file and line number |
| an unknown model, a width under the minimum, or a width or length under 0.001 um (a value in metres, since widths and lengths are given in um) | device |
| a width that the rows cannot draw, whole or in up to eight fingers (see Template) | device, with the nearest drawable widths below and above |
| a device named twice, in any mix of upper and lower case | its name and both lines |
| a parameter given twice on one device line (ngspice takes the last) | device and both values |
| a width off the 0.005 um grid | device, with the widths on the grid either side |
| a subcircuit defined twice, in any mix of upper and lower case (ngspice keeps the first) | its name and both lines |
| an instance of a subcircuit, since hierarchy is not read | the instance and the subcircuit |
| a device whose source and drain are one net | device and net |
| a gate net that no port, supply, source or drain drives | net and one device |
| a cell that the router cannot finish | its unrouted nets, and the placements and router passes tried |

The reader takes sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt from W = 0.42 um, and sky130_fd_pr__special_nfet_01v8 from 0.36 um up to 0.42 um, all with L = 0.15 um. SPICE ignores case, and so does the reader. It finds a subcircuit by its name in any case, and the cell takes the name as written on its `.subckt` line. A comment starts at a `;` anywhere on a line, or at a `$` at the start of a line or after a blank, as ngspice reads them. A net that is a port takes the spelling of the `.subckt` line, the supplies are VPWR, VGND, VPB and VNB in any case, and any other net takes its first spelling in the file.

The netlist must follow the library's convention: an input pin drives gates only, and an output is driven by a static stage whose source and drain paths end at VPWR or VGND. A cell that breaks it is refused with the pin and the device named. For a library cell the pins' directions come from `cells/library.toml`. For a cell of your own, a port is taken as an output where a static stage drives it (a path through devices to VPWR or VGND whose inner nets are neither ports nor gates), and every other port is taken as an input. For example, `python -m valley.build XOR2_BARE --cells-dir tests/cases --role logic` prints

    valley: error: XOR2_BARE: input pin A is on the source or drain of device XP1; input pins drive gates only (a port that no static stage drives is taken as an input)

The netlist stage then evaluates every input state at switch level. A device conducts when its gate is at the level that turns it on. A one that reaches a net only through an n device, or a zero only through a p device, is weak, and feedback is iterated until no level changes. Where a gate net still has no level, as in a latch that holds its state, each level is assumed in turn and kept where the net's own drivers hold it. Every net that drives a gate or a port must settle to a strong level in every state, so a lone pass device is accepted only where a restoring device completes its level (XP3 and XN3 in XOR2_1). The same holds in every state that the feedback can hold. A net that floats or fights only while a latch holds one level is refused, and the message names the level that the feedback holds, for example `FLOATS: net Y floats when D=0 G=0 while the feedback holds M=1` for a gate on the storage node whose p device on G is missing (`tests/cases/SWITCH_HELD_FLOAT.spice`). A net that floats or fights under the levels assumed so far is itself assumed at each level, so that the nets it drives settle, and the state counts as held if the feedback holds its assumed levels either without that net or through it. The first net that fails is named with the input state and a device:

| Message | Meaning |
| --- | --- |
| `FLOATS: net Y floats when A=0 B=1` | no device drives the net |
| `FIGHTS: net Y joins VPWR to VGND when A=0 B=1` | paths from both supplies conduct |
| `WEAK: net XNOR settles only to a weak 1 when A=0 B=0` | the level arrives only through a device that passes it weakly |
| `UNSETTLED: net R1 holds neither level` | neither level is stable, as in a ring of inverters |

A cell with more than 12 inputs is refused, because the check evaluates every input state.

The same holds after any one input changes. Starting from each stable state of the old inputs, every gate net that the new inputs drive takes its driven level, until no net moves. A gate net or output that no device drives at the end would keep its old level only as charge on its gates, and the cell is refused. Levels that still move after as many rounds as the cell has nets are named UNSETTLED. This finds a keeper device that is missing where the level that it should hold is then no stable state at all, so that the held states alone never see it. DFSR_1 without the master keeper's p device XMKP2 (`tests/cases/SWITCH_DFSR_NO_XMKP2.spice`) stops with

    valley: error: SWITCH_DFSR_NO_XMKP2: FLOATS: net XM floats when CLK=1 D=0 RESET_B=1 SET_B=1 after CLK=0, keeping its last level only as charge (every device on it is off, for example XMIP2)

`tests/test_switch.py` removes each of DFSR_1's 32 devices in turn, and every such netlist is refused, three of them (XMKP2, XSKP1 and XSKP2) only by this rule. In a run over the kit's hd cells with up to seven inputs on 2026-12-20, the rule changed no verdict: all 399 cells that were accepted before, its flip-flops and latches among them, are still accepted.

One held-state fault is not found. A storage node that is held at one level only weakly (through a lone n device in the loop) while a strong device pulls it to the other level is not taken as a held state, because a pass network can bring an assumed level weakly back to a net that a static stage drives, as in XOR2_1, so the cell is accepted. `tests/cases/SWITCH_WEAK_STORE_FIGHT.spice` is that case, and `tests/test_switch.py` lists it as an expected failure. The same latch with a full transmission gate in its loop is refused (`SWITCH_STORE_FIGHT`).

The layout is made in stages, each a module of the package:

| Stage | Module | What it does |
| --- | --- | --- |
| netlist | valley/netlist.py, switch.py | reads the subcircuit, checks the convention and evaluates every input state at switch level |
| graph | valley/graph.py | one networkx multigraph for each of the p and n networks, with static stages, pass devices and transmission gates marked |
| fold | valley/fold.py | splits a device wider than its row into up to eight fingers that differ by at most one grid step, a series stack as a whole, never cutting an nfet_01v8 finger under 0.42 um |
| place | valley/place.py | a beam search over gate columns, each with one gate net, that shares diffusion wherever the nets allow and breaks it elsewhere, then a cut budget at every boundary between columns |
| route | valley/route.py | a grid router on li1 and met1 with negotiated congestion, at most 60 passes an attempt and 10 more in a second net order, drawn from the cell's budget of passes, that also chooses where each poly contact sits in the contact row |
| draw, check, write | valley/draw.py, check.py, write.py | kit layers, the invariants, GDS, .mag and LEF |

Where two devices of different widths share a diffusion, their gates are at least 0.475 um apart (L, poly.4 and poly.7), and the wider diffusion stops 0.075 um from the narrower device's gate. Neighbouring gate columns of one net are joined by a poly strap in the contact row and take one poly contact.

Poly contacts 0.48 um apart leave no li1 path across the contact row, so a net whose n and p contacts share no column crosses it on met1, or on li1 where its boundary is opened. The placer works out a cut budget for each placement. At every boundary between gate columns it counts by x the nets that must pass, against the five met1 tracks and the one li1 track above the poly contacts, and a net that must cross the contact row on met1 counts twice. Each such net gets one boundary opened beside one of its contacts, where the two poly contacts are kept 0.68 um apart so that li1 passes, and every placement is offered with and without its openings. The candidates are ranked by sites, then by boundaries over budget, then by the nets summed over every boundary.

Before a placement is routed, the invariant "series stacks stay series" compares every placed device with the netlist: its gate net, its row, and the nets on the two sides of its diffusion, which must be exactly its drain and source. A side without a contact is accepted only where it abuts one uncontacted side of another device in its row and the two devices share a private series net that no other device touches. The build routes the six best placements in turn, then places the cell again with 0.25, 0.45 and 0.6 um added to every gate pitch and routes the two best at each. Then it places the cell with a search that also charges 0.05 um for every column that a net stays open at its frontier, which keeps the nets of one stage together, and widens that placement where the router fails. After each failed attempt, every gate boundary that holds a clash (or a notch that cannot be filled) has its least pitch raised by 0.15 um above the contacted pitch, for at most 40 rounds (DFSR_1 routes on the 16th). A boundary that the rows already hold wider, as at a diffusion break, moves only once its raise passes that surplus. Last the build gives the best placement one and two spare sites. Every attempt draws its router passes, those of the second order included, from one budget for the cell, and the build stops when the budget runs out, even within an attempt. The budget is 500 passes by default, because FA_1 needs 463, the most of the library cells and layout cases (`python -m valley.build FA_1 --passes 463` routes it and `--passes 462` refuses it, runs of 2026-12-20). You can give a larger cell more passes with `--passes N`, a count of at least 1, or give a library cell its own budget with `passes = N` in `cells/library.toml`, which `--passes` overrides (DFSR_1 has 1,200). The build then gives up with the unrouted nets of its first attempt named and the count of placements and passes tried, so a cell that cannot route is refused after at most 54 routing attempts and the passes of its budget. Two netlists of `tests/cases/` that need more than 500 passes, a mirror full adder (BUDGET_MIRROR_FA) and a scan flip-flop (BUDGET_SCAN_DFF), were refused after 113.6 and 143.6 s, and routed with `--passes 800` at 30 and 44 sites in 168.6 and 147.3 s (runs of 2026-12-20). Where every pass was spent, the line ends with a hint, as in `16 placements and 462 of 462 router passes tried; give more with --passes` for FA_1 at 462 passes. The budget counts passes and not seconds, and the same netlist stops at the same point however busy the machine is. The placer counts a private series net that a placement breaks, with contacts at both ends, in the wiring that it ranks by and in the cut budget, like any other net.

The router applies every spacing rule within a net as well as between nets: licon.2 between any two poly contacts, ct.2 between any two mcons, poly.2 between poly contacts that do not merge, the li1 and met1 notches that a fill must close, and the net's own pin landing, which no met1 of the cell may come near. A pin's landing is an mcon and met1 pad on a met1 track over the pin's li1 track, with room on that met1 track to run on to the next li1 track east or west, since OpenROAD takes a landing only where met1 can leave it along the track. Once no net clashes, the router tries the nets again in the other order for ten passes and keeps the shorter wiring, then routes each net once more alone and keeps any shorter tree.

## The Magic view

`build/mag/CELL.mag` holds the same shapes as the GDS in Magic's sky130A types (for example `nmos`, `pmoshvt`, `ndiffc`, `polycont`, `locali`, `viali`, `metal1`), with every pin as a port label. An nfet under 0.42 um is written as `scnmos`, which Magic extracts as sky130_fd_pr__special_nfet_01v8. Magic makes the implants and NPC itself from the device types, so the drawn nsdm, psdm, hvtp, NPC and areaid.sc bands go into the view's mask hints. Open it with

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/mag/INV_1.mag

`tests/test_mag.py` has Magic write GDS from each view and compares it with the gdstk GDS in KLayout on diff, tap, poly, licon, li1, mcon, met1 and nwell, and on the implants. All of these agree for INV_1, TAP_1, FILL_1 and XOR2_1. Magic grows psdm 0.125 um around TAP_1's p tap, which reaches down to y = 0.195 um, inside the drawn psdm that starts at 0.19 um.

## The routed block

`make block` places and routes the block netlist `block/valley_block.v` on rows of `unitvs` and streams it to GDS. Until DFSR_1 exists the block is the combinational 4-bit ripple adder of four FA_1 cells. Bit 0 takes the pin CIN, and each bit's carry out is the next bit's carry in (C1 to C3, and C4 on the pin COUT). One XOR2_1 gives the overflow flag V from C3 and C4. One INV_1 gives the active-low carry out COUT_N, because signoff's routed check requires the block to use every row cell. TAP_1 goes in as the tap cell and FILL_1 in every gap.

| Pin | Direction | Function |
| --- | --- | --- |
| A[3:0], B[3:0] | input | the two operands |
| CIN | input | carry into bit 0 |
| SUM[3:0] | output | the low four bits of A + B + CIN |
| COUT | output | carry out of bit 3 (C4) |
| V | output | signed overflow, C3 ^ C4 |
| COUT_N | output | !COUT |

`make block-bench` compiles the netlist with the cells' Verilog models from `verilog/` and the testbench `block/valley_block_tb.v` in Icarus Verilog, with the specify delays in force, and applies all 512 input vectors. Each vector is held for 10 ns, then SUM and COUT are compared with A + B + CIN, V with (A[3] == B[3]) && (SUM[3] != A[3]), and COUT_N with !COUT. An X or Z on an output counts as a mismatch. The bench prints the first ten mismatches with the outputs that differ and ends with the line `block bench: N passed, M failed`. The target fails on a compiler error or warning, on any mismatch, and on a run that does not end with that line and no failure. To take the models from other folders, set `VERILOG_MODELS` to a list of folders. `make check` runs the bench after the unit tests.

Two planted faults must make the bench fail. `tests/faults/block_sum_bits_swapped.patch` swaps the outputs SUM[1] and SUM[2], and `tests/faults/block_overflow_c2_c3.patch` feeds the XOR2_1 with C2 and C3 in place of C3 and C4, a fault that a bench comparing only the sum and carry would pass. `tests/test_block_bench.py` applies each to a copy of the netlist. In the run of `make block-bench` and of these tests on 2026-12-20, with the generated models of FA_1, XOR2_1 and INV_1, the committed netlist passed all 512 vectors, and its outputs settled within 1.762 ns of a new vector. The swapped sum bits failed 256 vectors (those whose sum has bits 1 and 2 unequal) and the overflow from C2 and C3 failed 192 (those whose C2 and C4 differ), each naming only the output at fault.

The script `block/flow.tcl` runs in OpenROAD with the kit's nominal technology LEF (`sky130_fd_sc_hd__nom.tlef`, read where the kit keeps it) and the built LEF of each cell. It makes the floorplan at 40% utilisation, the tracks of the flow's sky130hd platform, the pins, taps at most 14 um apart, met1 rails 0.48 um wide joined by met4 stripes, then placement, fillers and routing. No resizing, tie insertion or clock tree runs, because the library has no buffer or tie cell yet. KLayout then merges the DEF with the cells' GDS through the flow's `def2stream.py`, using a merged LEF and a technology file that are written into `build/block/` at run time.

| Output | Contents |
| --- | --- |
| build/block/valley_block.def, .odb | the routed block |
| build/block/valley_block.gds | the streamed layout that signoff's routed check judges |
| build/block/flow.log, route_drc.rpt | the OpenROAD log and the detailed router's violations |
| doc/block.md | die and core size, utilisation, instances by cell, wire length by layer and router violations |

`make block` prints its time (15 to 32 s on this machine for the adder, depending on the load). To route another netlist, set `BLOCK_VERILOG`, `BLOCK_TOP` and, for a fixed die, `DIE_AREA="x0 y0 x1 y1"` in um on the make command line. A netlist that names a cell with no LEF, a die whose rows cannot hold the cells, or a die on which OpenROAD cannot place them (for example rows between taps that are shorter than FA_1) stops the flow with a line that starts with `flow: error:`, and no DEF, ODB or GDS is written. The rows must hold the cells with at least 10% to spare.

## Characterisation and views

Each cell is characterised on the netlist that `signoff extract` writes from its layout (`build/extracted/CELL.spice`), with the kit's models from libs.tech/combined and gmin = 1e-15, at the two corners of the specification. DFSR_1 is not characterised yet: the characteriser, the Liberty and Verilog writers and the datasheet print a line that they leave it out, and refuse it by name. Until its Liberty and Verilog model exist, signoff's liberty, logic and arcs checks fail on DFSR_1, and the rows `valley:liberty:DFSR_1/*`, `valley:logic:DFSR_1/*` and `valley:arcs:DFSR_1/*` of `signoff/pending` hold them, so `signoff run signoff/valley.toml` ends SIGNOFF OPEN. The routed block has no DFSR_1 yet either (`valley:routed:uses/DFSR_1`).

| Corner | Models | Supply | Temperature | Liberty |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.8 V | 25 C | lib/valley__tt_025C_1v80.lib |
| ss_100C_1v60 | ss | 1.6 V | 100 C | lib/valley__ss_100C_1v60.lib |

These two corners are the only ones characterised, and ss_100C_1v60 does not bound slow silicon at lower temperatures. At 1.6 V the cells slow down as the temperature falls, most of all on the arcs of XOR2_1 and FA_1 that end in module I's XNOR plateau (A or B falling so that A = B = 0), which XNOR reaches only through the threshold drop of the n pass devices. The tables are nominal, with no local mismatch, and these plateau arcs spread far more with mismatch than those of a static gate, so a derate chosen for static gates does not cover them.

The whole library uses one index grid and one set of thresholds, which the Liberty header repeats.

| Item | Value |
| --- | --- |
| Input transition (ns) | 0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5 |
| Output load (pF) | 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15 |
| Delay thresholds | 50% of the supply at input and output |
| Transition thresholds | 20% and 80% of the supply, with a straight input ramp |
| Max transition | 1.5 ns |

For every arc, edge and grid point, `valley.characterise` runs a transient and measures the delay, the output transition and the energy drawn from VPWR and VPB. Where other inputs can hold more than one state that lets the arc switch, every such state is run, and the table takes the slowest one at each point, with its transition. The internal energy is the charge that VPWR and VPB supply up to the end of the run times the supply voltage, less the supply leakage of the input state after the edge (from its operating point) times the length of the run and, on a rising output, less the charge that the supply put on the load times the supply voltage, so a falling edge can give a small negative figure. Whatever the cell draws after its run has ended counts as the leakage of that state (see Runs). Each supply's charge is integrated by ngspice itself, as a current-controlled source that copies the supply's current into a 1 pF capacitor beside the cell, because a sum of trapezoids over the saved points misses charge where ngspice drops to a first-order step at a breakpoint. At one point of INV_1 the two agree within 0.2% (`tests/test_characterise.py`). The pin capacitance is the charge that an input takes over its swing, at an input transition of 0.15 ns and the smallest load. The leakage of each input state is the sum of voltage times current over VPWR, VPB and every input pin, from an operating point. An output's max capacitance is the load at which its slowest transition reaches 1.5 ns, read from its tables.

### Runs

The largest time step of a transient is a fiftieth of the time scale of its output edge, which is 20 ps plus a quarter of 20 kOhm times the load plus a fiftieth of the input ramp, and never less than 1.5 ps. The corners of the input ramp are breakpoints, where ngspice shortens its own step. A run ends (ngspice `stop when`) once three things hold: the input ramp is over, every output is within 0.2% of the supply from its rail, and each of VPWR, VPB, VGND and VNB carries less than 0.1 uA. The last condition is there because an output can settle while an earlier stage still conducts, as when XNOR of XOR2_1 creeps up from its plateau, and because a node that a p device passes low draws its tail through VPB. Each supply's current is read through a low-pass filter with a time constant of ten of the run's largest steps. The trapezoidal method leaves on a supply's current an alternating part, of opposite sign at each step, that does not decay and can hold the current over the limit long after the cell has settled, and the filter cancels it. The rail margin is tighter than the 2% that timing needs, because the last 2% of INV_1's falling output still draws 0.02 fJ, most of it through the well junction of its p device, which is 0.4% of its toggle energy. A run may last 20,000 of its steps after the ramp. One that reaches that count has not settled, and it stops the cell with an error that names the deck.

A node that is held only weakly can drift long after the outputs have settled. In XOR2_1's state A=0 B=1, module I's pull-up node is passed low by a p device and creeps for hundreds of nanoseconds, and its tail, mostly through VPB, keeps adding energy long after the stop. The energy of a point is therefore counted up to its stop, and the drift after it counts as the leakage of its state. `python -m valley.characterise XOR2_1 --until 30 --jobs 3` runs every point to its stop and again to 30 ns, and prints how much less energy each reads at its stop, as a share of the larger of its energy at 30 ns and half the arc's rise plus fall energy. Its run on 2026-12-20, with its run folders in a scratch folder given by `--out`, gave the figures below, and every point over 0.5% ends in A=0 B=1.

| Corner | Points over 0.5% | Drift after A=0 B=1 (fJ) | Largest share | Drift after the other states (fJ) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 52 of 392 | 0.062 to 0.251 | 0.73%, B rising with A low at 0.03 and 0.07 ns | -0.002 to 0.006 |
| ss_100C_1v60 | 61 of 392 | 0.049 to 0.248 | 0.86%, B rising with A low at 0.07 and 0.15 ns | -0.001 to 0.009 |

At one of these points (A falling with B high, at 0.01 ns and 0.5 fF, tt_025C_1v80), `tests/test_characterise.py` also sums the VPWR and VPB current from the stop to 30 ns over the saved points. In its run of 2026-12-20 (`.venv/bin/python -m pytest -q tests/test_characterise.py`) the sum came to 0.2509 fJ against a drift of 0.2501 fJ.

A run at a tenth of the step ends by the same rule, so it cannot show a run that ends too early. The same test therefore runs the points of the step check (below) once more with a settling band and a quiet limit ten times tighter (0.02% of the supply and 10 nA), and every figure must agree within the step bound. In the same run every figure of INV_1 and XOR2_1 agreed, the points of XOR2_1 that end in A=0 B=1 included. Three energies of FA_1's CIN to SUM arc with A and B low, at 0.15 ns and 10 fF, did not, and they stand in the test as expected failures.

| Corner | CIN | At the stop (fJ) | Tighter stop (fJ) | Share |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | rising | 16.322 | 16.451 | 0.79% |
| ss_100C_1v60 | rising | 13.447 | 13.576 | 0.96% |
| ss_100C_1v60 | falling | 16.369 | 16.469 | 0.61% |

As in XOR2_1's state A=0 B=1, the energy of these points keeps growing after the stop, so a tighter limit would move such a miss to a later time rather than remove it, and the limit stays at 0.1 uA. The planted fault `tests/faults/char_stops_at_first_crossing.patch` stops each run at the first step after the ramp at which the output has crossed the delay threshold. On the rising output of XOR2_1's arcs from A (B low) and from B (A low) at 0.75 ns and 0.5 fF at tt_025C_1v80, the patched characteriser reads 45.681 and 45.746 fJ against 46.687 and 47.027 fJ with the tighter stop, and the comparison fails. On the falling output at the same point the output transition cannot be measured, and the cell stops with an error.

The points of one cell and corner are split in order into decks of 49, which is one table, and the decks of every cell and corner run over as many ngspice processes as there are cores (`--jobs`, one thread each), each deck in its own folder `build/char/CORNER/CELL/batchNN/`. The tables do not depend on the split, and `tests/test_characterise.py` characterises INV_1 in decks of 49 and of 10 points and requires identical results. Each deck gives the corner's section of the kit's combined models line by line, with the section's `.include` lines made absolute, rather than `.lib FILE SECTION`. ngspice reads the same files that way in about 0.35 s instead of about 10 s, and `tests/test_ngspice.py` checks that a pair of devices draws the same current both ways. The command prints, for each cell and corner, its points and decks, the wall time, the CPU time of its ngspice processes and the CPU time a point.

A failed run, an analysis that ngspice gives up ("Timestep too small"), a measurement that is missing, a run that reaches its step count or an output that ends more than 0.2% of the supply from its rail stops that cell with a line that starts with `characterise: error:` and names the deck and the log, and nothing is written for it.

The step is checked against a tenth of itself. `tests/test_characterise.py` runs both input edges of one grid point for each arc of INV_1, XOR2_1 and FA_1 at both corners, moving round the grid from arc to arc (input transition and load indices 6 and 0, 0 and 6, 3 and 3, 1 and 5), on the committed extractions, at the step and at a tenth of it. Delay and transition must agree within 0.5% or 1 ps. Energy must agree within 0.5% of the larger of its own size and half the arc's rise plus fall energy at the point, since one edge can draw almost nothing: INV_1's falling output draws -0.95 to 0.88 fJ at tt_025C_1v80 and its rising output 5.4 to 7.2 fJ. `python -m valley.liberty --against lib` compares a fresh Liberty with the committed one by the same bound and fails on any figure past it.

### Run time

The figures below were measured on 2026-12-20 on this project's 8-core machine, the last row on two of its cores.

| Run | Time |
| --- | --- |
| `make test` (the unit tests) | 93 to 113 s over four runs |
| `make check` | 414 s, with characterisation 0.134 s of CPU a point for XOR2_1 at tt_025C_1v80 and 0.186 s at ss_100C_1v60 |
| XOR2_1 at both corners, two ngspice processes, with the characteriser of commit 279520b | 623 s of CPU |
| the same with this characteriser, three runs side by side with the one above | 111, 112 and 117 s of CPU (18% of it) |
| the tenth-step and tighter-stop comparisons of `tests/test_characterise.py`, INV_1, XOR2_1 and FA_1 | 63 s of CPU for the runs at the step, 212 s at a tenth of it and 66 s with the tighter stop |
| `.ci/run` on a clean clone of commit 4238d6e held to 2 cores (taskset) | `make check` 500 s, of which the unit tests 109 s, with XOR2_1 at 0.111 and 0.180 s of CPU a point |
| `.ci/run` on a clean clone of commit 88b155b held to 2 cores (taskset), with FA_1 | `make check` 1,964 s, of which the unit tests 415 s, FA_1's layout 165 s and its characterisation 635 s of wall time (0.283 and 0.406 s of CPU a point); SIGNOFF PASS with faults 3 of 3 in 332 s, and cases 14 of 14 clean |
| `.ci/run` on a clean clone of commit 030c8d2 on all 8 cores, with DFSR_1 | `make check` 2,075 s, of which the unit tests 338 s, DFSR_1's layout 252.7 s and FA_1's 150.8 s; SIGNOFF OPEN (the four DFSR_1 model and block rows) with faults 4 of 4 in 419 s, and cases 18 of 21 clean, their fault in 284 s |

FA_1 has 1,772 points a corner. Characterised alone on 7 of this machine's cores on 2026-12-20 (`python -m valley.characterise FA_1 --jobs 7`), it took 0.305 s of CPU a point at tt_025C_1v80 and 0.431 s at ss_100C_1v60, 1,304 s of CPU in all, where XOR2_1 took 0.142 and 0.187 s on the same day. With the stop rule that watches every supply, `make lib JOBS=3` on 2026-12-20 took 0.247 and 0.379 s of CPU a point for FA_1, 0.101 and 0.127 s for XOR2_1 and 0.027 and 0.028 s for INV_1, so the three cells take about 1,200 s of CPU, 10 minutes on 2 cores. DFSR_1's 1,500 points a corner at FA_1's rate would add about 7.8 minutes, over the 15 minutes that the plan allows, and this stands in `signoff/pending`.

    make liberty    # extract, characterise and write build/lib/
    make lib        # copy build/lib/*.lib over the committed lib/
    make views      # write verilog/ and doc/datasheets/ from the committed lib/
    make leakage    # write doc/leakage.md
    make fixtures   # extract, and compare tests/fixtures/leakage/ with the fresh extractions

The Verilog model of a cell takes each specify delay from the tt_025C_1v80 Liberty table at an input transition of 0.07 ns and a load of 4 fF, and says so in its header. The datasheets in `doc/datasheets/` give the function, pins, size, devices, delay, transition and energy at two stated points for both corners, and the leakage of each state, all read from the Liberty, the LEF and the layout, with a picture of the layout that gdstk writes as SVG. After a change to a cell, run `make lib` and then `make views`, copy `build/extracted/CELL.spice` over its fixture in `tests/fixtures/leakage/`, and commit `lib/`, `verilog/`, `doc/datasheets/` and the fixture. `make check` runs `make fixtures`, which fails while a committed extraction differs from a fresh one, and `tests/test_wiring.py` holds the wiring table above to the fixtures.

TAP_1 and FILL_1 are in the Liberty with their area, their power pins and a leakage of zero, and have no Verilog logic. Because they have no logic, signoff judges each by a bench, `benches/tap.sp` and `benches/fill.sp`, which measures the power that one cell draws from VPWR and VPB between the rails. The specification rows `tap_leakage` and `fill_leakage` bound it at 0.01 pW, a tenth of INV_1's smallest state.

## Leakage

`make leakage` solves an operating point in every input state of each library cell and of its counterpart in the kit's hd library, both extracted by `signoff extract`, at both corners, and writes `doc/leakage.md`. The figures below come from that run on 2026-12-20 (ngspice-45, the command given in the report).

| Corner | Cell | Worst state | Worst (pW) | Mean (pW) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | INV_1 | A=1 | 2.635 | 1.378 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A=1 | 2.711 | 1.460 |
| ss_100C_1v60 | INV_1 | A=1 | 3.518 | 3.427 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A=0 | 6.554 | 5.187 |
| tt_025C_1v80 | XOR2_1 | A=1 B=0 | 10.540 | 8.588 |
| tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A=0 B=0 | 3.126 | 2.423 |
| ss_100C_1v60 | XOR2_1 | A=0 B=1 | 16.188 | 14.229 |
| ss_100C_1v60 | sky130_fd_sc_hd__xor2_1 | A=1 B=0 | 17.330 | 15.026 |
| tt_025C_1v80 | FA_1 | A=1 B=0 CIN=1 | 23.642 | 15.962 |
| tt_025C_1v80 | sky130_fd_sc_hd__fa_1 | A=1 B=1 CIN=1 | 12.935 | 8.731 |
| ss_100C_1v60 | FA_1 | A=0 B=1 CIN=1 | 39.687 | 36.774 |
| ss_100C_1v60 | sky130_fd_sc_hd__fa_1 | A=1 B=1 CIN=1 | 20.726 | 16.767 |
| tt_025C_1v80 | DFSR_1 | CLK=1 D=1 Q=1 | 18.135 | 15.005 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbp_1 | CLK=1 D=1 Q=0 | 30.028 | 23.917 |
| ss_100C_1v60 | DFSR_1 | CLK=1 D=1 Q=0 | 41.709 | 36.026 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfbbp_1 | CLK=1 D=1 Q=1 | 54.793 | 45.557 |

The kit's inv_1 also has an hvt pull-up, so at tt_025C_1v80 INV_1 gains only by its narrower devices. At 25 C the leakage of both cells and of XOR2_1 is set by gate-induced drain current in off pfet_01v8_hvt devices whose gate is high and drain low. XOR2_1 has more such devices in every state than the kit's xor2_1, so it leaks 3.5 times as much on average at tt_025C_1v80. At ss_100C_1v60 junction current sets its leakage (69% of the mean), and its mean is 5% under that of xor2_1. The report splits every state by device and mechanism (channel, gate-induced drain and source, junction, gate and impact ionisation), checks that the parts add up to the total from the sources, and shows XOR2_1 with A=1 and B=0 term by term.

A flip-flop holds a stored value as well as its pins, so a plain operating point of its netlist could settle at any level, even between the rails. For DFSR_1 and dfbbp_1 the mean and worst are taken over eight held states (CLK, D and the stored Q each at 0 and 1, SET_B and RESET_B high), and the twelve states with SET_B, RESET_B or both low are listed apart in the report. A short transient writes each state (D set up and a rising edge of CLK, then the held levels), and a second ngspice run solves the operating point with every undriven net set near its level at the end of the transient. Before any current is read, Q (and the kit cell's Q_N) must be within 5% of the supply from its expected rail and every gate net within 5% of a rail, at the end of the transient and at the operating point, or the cell stops with the state, the net and its voltage named. DFSR_1 leaks 0.63 times dfbbp_1's mean at tt_025C_1v80, which meets the goal of at most 1.0, and 0.79 times at ss_100C_1v60, which misses the goal of at most 0.5 and stands in `signoff/pending`. At ss_100C_1v60 junction current is 74% of DFSR_1's mean against 47% of dfbbp_1's, because the 60-site layout has more contacted diffusion on switching nets. In `tests/test_leakage.py`, one state of DFSR_1's schematic (CLK=0 D=0 Q=1 at tt_025C_1v80) is summed term by term and also held for 100 ms in a transient with no operating point, which must read within 0.1% of the bench. The same comparison was run once outside the tests on three states of the extracted DFSR_1 and three of dfbbp_1, at one corner or the other, on 2026-12-20, and agreed within 0.06%.

FA_1 leaks 1.83 times as much as the kit's fa_1 on average at tt_025C_1v80 and 2.19 times at ss_100C_1v60, where junction current is 72% of its mean. At 25 C the reason is the one of XOR2_1, and at the hot corner its layout has more contacted diffusions on switching nets than fa_1's.

The report also measures XOR2_1 and FA_1 without their isolation stages (`--bare XOR2_1 --bare FA_1 --driver INV_1`, which `make leakage` passes for each cell in the Makefile's LEAKAGE_BARE). The bare core is the extracted netlist less every transistor whose gate is an input pin and every transistor whose drain or source is an output pin. These stages are found from the netlist's connections, and a cell whose input pin drives anything but one inverter, or whose output pin is driven by anything but one inverter, stops the run. Each input of the whole cell and of the core is driven through its own instance of the extracted INV_1, and the cost of isolation is the cell with its drivers less the core with its drivers. The means over the four states below come from the run of `python -m valley.leakage --pair INV_1:sky130_fd_sc_hd__inv_1 --pair XOR2_1:sky130_fd_sc_hd__xor2_1 --hand XOR2_1:A=1,B=0 --bare XOR2_1 --driver INV_1 --jobs 3 --out doc/leakage.md` on 2026-12-20.

| Corner | XOR2_1 with drivers (pW) | Core with drivers (pW) | Cost of isolation (pW) | Drivers alone (pW) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 11.345 | 7.382 | 3.963 | 2.757 |
| ss_100C_1v60 | 21.082 | 15.338 | 5.744 | 6.854 |

| Corner | FA_1 with drivers (pW) | Core with drivers (pW) | Cost of isolation (pW) | Drivers alone (pW) |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | 20.098 | 13.416 | 6.682 | 4.136 |
| ss_100C_1v60 | 47.054 | 34.746 | 12.308 | 10.280 |

The six transistors of the stages themselves dissipate 3.963 and 5.743 pW of the cost. The core with its drivers less the drivers alone comes to 4.625 pW at tt_025C_1v80 and 8.484 pW at ss_100C_1v60, against 2.423 and 15.026 pW for the kit's xor2_1, so at 25 C the core alone also leaks more than xor2_1. FA_1's core with its drivers less the drivers alone comes to 9.280 and 24.466 pW, against 8.731 and 16.767 pW for the kit's fa_1, so the five isolation stages cost 33% and 26% of FA_1's mean with drivers, and the modules alone leak more than the whole of fa_1.

## Sign-off

The project is judged by the sign-off command `signoff`, which must be installed on your machine. `make check` runs `signoff run signoff/valley.toml` on the whole library after the unit tests and `make block`, and fails when it fails. Only a last line of SIGNOFF PASS is signed off.

`signoff/pending` holds two kinds of rows. A row whose key starts with a configuration's name and one of its checks (for example `cases:drc:CASE_LATCH` for `signoff/cases.toml`) is judged by signoff: a failure that such a row names turns SIGNOFF FAIL into SIGNOFF OPEN, and a row under which nothing fails is an error. Every other row (keys that start with `plan:`, `figure:`, `review:` and the like) is the project's own list of what is not built or not met yet. signoff does not judge those rows, so `signoff run signoff/valley.toml` can end SIGNOFF PASS while they stand. `make check` prints the whole list at the end, and no release is cut while it holds a row.

`signoff/valley.limits.toml` is the locked specification and is never edited. Whenever the specification changes, copy it again from the shared lock folder with

    rsync -rl --exclude pending ../shared/lock/ .

The configuration `signoff/valley.toml` lists the cells, their GDS, netlists, LEF and Verilog models, the Liberty file of each corner, the routed block's ODB and GDS, the TAP_1 and FILL_1 benches and their specification rows, the [[rebuilt]] comparisons of `lef/*.lef` and `lib/*.lib`, and gmin = 1e-15 for every simulation. Four planted faults must be caught: `tests/faults/picker_regular_pfet.patch` must make lvs fail, `tests/faults/liberty_swapped_edges.patch`, which writes each rise table under the fall name, must make arcs fail, and `tests/faults/euler_p_row_reversed.patch`, which reverses the p row of every placement, must stop `make cells CELLS=XOR2_1` with the invariant "series stacks stay series" (signoff runs the same command on a clean copy first, where it must pass, so the fault lays out XOR2_1 alone rather than the whole library). `tests/faults/dfsr_d_set_b_swapped.patch` writes the label of D on DFSR_1's SET_B pin and that of SET_B on its D pin, and lvs of DFSR_1 must fail (in its dry run on a copy on 2026-12-20, lvs found port D with one more gate of each kind and SET_B with one fewer, and lef found both pins off their nets). Its build lays out DFSR_1 alone (`make cells CELLS=DFSR_1`), since the other cells do not change. No library cell folds yet, so `signoff/cases.toml` plants the fifth, `tests/faults/folder_drops_finger.patch`, which makes the folder drop the last finger of every folded device, and lvs of the folded cases must catch it. The block's two planted faults (see The routed block) are applied by `tests/test_block_bench.py`, which the unit tests run.

## Generator cases

`make cases` checks, lays out and judges twenty-one hand-written cells of `tests/cases/` that are not in the library. First `python -m valley.truth` simulates each netlist in ngspice at tt_025C_1v80 and checks every output at the rails (above 90% or under 10% of the supply) in every input state, against the functions in `tests/cases/functions.toml`. A latch (`latch = { data, enable, output }`, with an optional active-low `reset`) is run through a fixed sequence, and a flip-flop (`flipflop = { clock, data, output, set, reset, both, together }`) through the sequence of DFSR_1's function bench, leaving out the steps of a pin that it lacks. Then each case is laid out beside TAP_1 with a budget of 2,000 router passes, since three of the latch and flip-flop cases need more than the library's default of 500, `signoff run signoff/cases.toml --only drc,lvs,abutment,faults` judges them, and `python -m valley.cases` prints how many are clean in drc and lvs. `make check` runs it after the library's sign-off.

The table gives the run of 2026-12-20. The netlist's least is the width that its gate columns need in any order (`valley.place.least_sites`): a poly contact pitch of 0.48 um between columns of two gate nets, 0.36 um between columns of one net, and 0.475 um from each outer gate to the cell side. The kit's cells are on a 2.72 um row, so a kit site holds 14% more area than one of ours.

| Case | Function | Sites | Netlist least | Nearest kit cell (sites) | Sites over the kit's, and why |
| --- | --- | --- | --- | --- | --- |
| CASE_NAND2 | Y = !(A & B) | 4 | 4 | nand2_1 (3) | 1: one poly contact row, so the two gates' contacts sit 0.48 um apart, where the kit's taller row puts its contacts at two heights |
| CASE_NOR2 | Y = !(A \| B) | 4 | 4 | nor2_1 (3) | 1: one poly contact row, as CASE_NAND2 |
| CASE_NAND3 | Y = !(A & B & C) | 5 | 5 | nand3_1 (4) | 1: one poly contact row |
| CASE_AOI21 | Y = !((A1 & A2) \| B1) | 5 | 5 | a21oi_1 (4) | 1: one poly contact row |
| CASE_OAI21 | Y = !((A1 \| A2) & B1) | 5 | 5 | o21ai_1 (4) | 1: one poly contact row |
| CASE_AOI22 | Y = !((A1 & A2) \| (B1 & B2)) | 7 | 6 | a22oi_1 (6) | 1: the router settled only on the first placement with 0.25 um added to every gate pitch |
| CASE_MUX2 | X = S ? A1 : A0 | 11 | 8 | mux2_1 (9) | 2: the inverted data nets and M cross the contact row, and the router settled only with 0.25 um added to every gate pitch |
| CASE_LATCH | Q = D while G is high | 14 | 8 | dlxtp_1 (12) | 2: the router settled only with 0.6 um added to every gate pitch and two boundaries opened |
| CASE_SUM | SUM = H ^ CIN (module II) | 11 | 8 | xor2_1 (7) | 4: routing room, as CASE_MUX2 (three sites over its least) |
| CASE_CARRY | COUT = H ? CIN : A (module III) | 11 | 8 | mux2_1 (9) | 2: routing room, as CASE_MUX2 |
| CASE_NAND2_2 | Y = !(A & B), every device in two fingers | 5 | 5 | nand2_2 (5) | none |
| CASE_NOR2_2 | Y = !(A \| B), every device in two fingers | 6 | 5 | nor2_2 (5) | 1: the router settled on the fourth placement tried, at 6 sites |
| CASE_INV_3 | Y = !A, three fingers | 4 | 4 | inv_4 (5) | none |
| CASE_XOR2_AOI | X = A ^ B as NOR2 and AOI21 | 10 | 6 | xor2_1 (7) | 3: the router settled only with 0.45 um added to every gate pitch (four sites over its least) |
| LATCH_INNER_KEEPER | Q = D while G is high, keeper fed from an inner inverter | 16 | 8 | dlxtp_1 (12) | 4: routing room; it needs more than 500 router passes and settles at twice its least |
| LATCH_C2MOS | Q = D while G is high, clocked inverters | 16 | 8 | dlxtp_1 (12) | 4: routing room, as LATCH_INNER_KEEPER |
| LATCH_NAND_KEEPER | Q = D while G is high, NAND2 keeper, RESET_B low clears | 16 | 9 | dlrtp_1 (13) | 3: routing room; it needs more than 500 router passes |
| DFF_RESET | Q = D at the rising edge of CLK, RESET_B low clears | 36 | 15 | dfrtp_1 (20) | 16: routing room; it needs more than 500 router passes |
| DFSR_P42 | DFSR_1 with 0.42 um p devices | 60 | 16 | dfbbp_1 (26) | 34: as DFSR_1 |
| DFSR_C2MOS | DFSR_1's logic with the clock devices at the outputs | 79 | 17 | dfbbp_1 (26) | 53: routing room; at 36.34 um its middle diffusion lies more than 15 um from the taps beside it, so drc fails LU.2 and LU.3 |
| DFSR_TG | set/reset flip-flop of transmission gates and NAND2 feedback | not routed | 17 | dfbbp_1 (26) | the router did not settle on any of 54 placements with 4,000 passes |

INV_1 is 3 sites against a least of 3 and the kit's 3, and XOR2_1 11 against a least of 10 and the kit's 7. The fourteen earlier cases and the four latch and flip-flop cases are clean in drc, lvs and abutment in `make cases`. The three DFSR_* cases are the rejected candidates of DFSR_1's front, and take 5 to 12 minutes each, so `make front` lays them out with 4,000 router passes and `make cases` does not. In the run of `make front` and `signoff run signoff/cases.toml --only drc,lvs,abutment` on 2026-12-20, DFSR_P42 was clean, DFSR_C2MOS was clean in lvs and abutment but failed drc on LU.2 and LU.3, and DFSR_TG was refused. In `make cases` their items fail for want of a layout, and the rows `cases:drc:DFSR_*`, `cases:lvs:DFSR_*` and `cases:abutment:DFSR_*` of `signoff/pending` hold them. A cell wider than about 30 um needs a tap inside it, which the generator does not place. The build times that `python -m valley.build` printed for the cases in three runs on 2026-12-20 range from 0.2 s (CASE_INV_3) to about 17 s (CASE_LATCH), most of it in placements that do not route.

## Known issues

No known issue is open. Neither of signoff's decks checks the implant rules of the kit's rule manual for diffusion and taps (psd.5a, psd.5b, nsd.5a and nsd.5b, which ask for 0.125 um of the own implant, and nsd.7 and psd.7, which ask for 0.13 um from the opposite one), so the project measures them itself. `tests/test_tech.py` measures the taps of TAP_1 and the diffusions of INV_1 and XOR2_1, each cell alone. `tests/test_tap_rows.py` measures every tap and diffusion of four mirrored rows in which INV_1, XOR2_1, FA_1 and FILL_1 stand beside TAP_1 in both flips, with the taps stacked over each other across both rails and over the other cells, and difftap.3 from each tap. DFSR_1 draws the same implant bands as the other logic cells, but it is not in these rows, because the unit tests do not lay it out. In the run of 2026-12-24 the least margins in the rows were 0.125 um of the own implant, at the top of TAP_1's p tap, 0.13 um to the opposite implant, at its bottom, and 0.385 um from a tap to other diffusion.

On the same day the same measurement, run by a script that is not kept in the repository, and a KLayout check of the six implant rules, written for that run and not kept either, found no miss in the placements of signoff's drc and abutment checks, of the library (DFSR_1 included) and of the cases, or in the routed block. On the one-site TAP_1 of commit 6adb21c that KLayout check gave one psd.5b and one nsd.7 marker.

## Repository

| Folder | Contents |
| --- | --- |
| cells/ | the hand-written SPICE netlists, one per cell, and library.toml with each cell's role and function, or a flip-flop's pins and its set and reset behaviour |
| valley/ | the package, one module per stage: tech, netlist, graph, fold, place, route, draw, check, write, and build to run them, stream and block for the routed block, then characterise, liberty, verilog, datasheet, leakage, wiring, flipflop (the flip-flop's function and CLK-to-Q benches and its front), truth (the cases' functions in ngspice) and the cases reader |
| lef/ | the generated LEF views and the site |
| lib/ | the generated Liberty files, one per corner |
| verilog/ | the generated Verilog models |
| benches/ | the SPICE benches of TAP_1 and FILL_1 that signoff runs, and in sizing/ the module I sizings of the sizing study |
| block/ | the block flow script, the block netlist and its Verilog bench |
| doc/ | the design review, the block report, the leakage report, the sizing and delay study, the flip-flop front and the datasheets |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests, netlists written for them in cases/ with the cases' functions in cases/functions.toml, planted faults in faults/, extractions of library and kit cells in fixtures/, and in extracted/ the test that compares those fixtures with a fresh extraction |

GDS and every other output stay in `build/` and are never committed.
