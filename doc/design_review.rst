Design review
=============

This table follows each finding of the review of the library plan to its fix and to the test or run that covers it. Findings R1 to R9 come from the first review, S1 to S3 from a second reading of the plan and the specification, T1 to T4 from a review of the revised plan, U1 to U5 from the review of its third revision, and V2 and V4 from the review of its fourth revision. W1 to W9 come from a review of three landings that ran the generator on netlists kept outside the project and repeated the Liberty figures on a second bench. A finding whose part is not built yet says so, and its open work stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 27 30 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A diffusion 0.135 um above VGND, mirrored across the rail, leaves facing poly ends 0.01 um apart against poly.2 (0.21 um).
     - high
     - Every diffusion that a gate crosses stays 0.235 um (poly.8 plus half of poly.2) inside the top and bottom edges. The template derives both rows from this margin, and the product's invariant "gate margin" refuses a cell that breaks it.
     - ``tests/test_tech.py`` mirrors INV_1, whose gates reach the margin in both rows, about both rails. The abutment check of ``signoff run signoff/valley.toml`` places every cell above and below itself.
     - built
   * - R2
     - An nfet_01v8 of 0.36 um under areaid.sc extracts as special_nfet_01v8, and ngspice has no nfet_01v8 bin below 0.42 um.
     - high
     - The netlist reader takes special_nfet_01v8 from 0.36 up to 0.42 um and nfet_01v8 from 0.42 um, and names the device otherwise. The fold stage never cuts an nfet_01v8 finger below 0.42 um and refuses the device instead, naming it.
     - ``tests/test_netlist.py`` at 0.35, 0.36, 0.41 and 0.42 um, and ``tests/test_fold.py`` on a fold that would cut an nfet_01v8 under 0.42 um. No library cell and no case has a narrow or a folded device yet, so lvs of one has not been run.
     - reader and folder built, lvs not run
   * - R3
     - A tap needs nsdm over its n tap inside the n-well, where logic cells have psdm.
     - high
     - TAP_1 has its own edge profile with nsdm and psdm swapped about the well edge. Rails and n-well are those of the logic profile, and the tap's implants keep 0.38 um from the same implant of a logic cell beside it. TAP_1 takes two sites, because one site cannot hold a p tap that meets psd.5b, nsd.7 and licon.7 within the psdm that psd.1 leaves it (README, Template), and FILL_1 fills one-site gaps.
     - ``tests/test_tech.py`` compares the two profiles and refuses tap profiles that break the implant, licon.7 or difftap.3 margins, the one-site tap among them. ``tests/test_tap_rows.py`` measures psd.5b, nsd.5b, nsd.7, psd.7 and difftap.3, which neither deck checks, at every tap of four mirrored rows of the library cells. The abutment check of ``signoff run`` places TAP_1 beside every row cell in every flip, and its drc check runs TAP_1 alone.
     - built
   * - R4
     - If hvtp were drawn whatever the device, the picker fault would leave the GDS unchanged and lvs would pass.
     - high
     - hvtp is drawn over a logic cell only where the picked p devices are pfet_01v8_hvt.
     - The fault ``tests/faults/picker_regular_pfet.patch`` makes the picker emit pfet_01v8. Its dry run on a copy failed lvs of INV_1 on the device kind, and its [[fault]] entry runs in every ``signoff run``.
     - built
   * - R5
     - If the drawer took each device's own gate and split poly where p and n differ, a reversed but valid Euler path would still match its netlist.
     - high
     - The placer gives each gate column one gate net, and the drawer runs that net's poly through the column's rows. Devices whose p and n gates differ take neighbouring columns. Before routing, the invariant "series stacks stay series" checks that each placed device sits under its own gate net in its own row and that the two sides of its diffusion carry exactly its drain and source. An uncontacted side takes its net only from a private series net that the netlist gives to that device and the one device whose side it abuts. A failure stops the build with a clean message.
     - The fault ``tests/faults/euler_p_row_reversed.patch`` reverses the p row in the place stage. Its dry run on a copy stopped ``make cells`` on XOR2_1 with "invariant 'series stacks stay series' failed: device XOP has gate XNOR in the netlist but sits under the AN gate at x = 0.475", so its [[fault]] entry names that message with command and says. INV_1 has one column and cannot catch it. ``tests/test_check.py`` relabels INV_1's p drain contact VPWR, removes both of its drain contacts, and gives a series node of XOR2_1 a contact of another net, and each fails the invariant.
     - built
   * - R6
     - At the default gmin a leakage bench reads 1.92 pA against 0.125 pA, VPWR alone misses the well current, and a plain .op of a latch settles at mid-rail.
     - high
     - gmin = 1e-15 in [spice] options for every simulation. Leakage is the current from VPWR plus VPB, and flip-flop states are set by a transient or .nodeset and checked at the rails.
     - gmin is set in ``signoff/valley.toml``, which ``valley.characterise`` and ``valley.leakage`` read too. Both take leakage as the sum of voltage times current over VPWR, VPB and every input pin. The hand-sum section of ``doc/leakage.md`` adds up the power of every BSIM4 current of XOR2_1 at tt_025C_1v80 with A = 1 and B = 0 (10.5405 pW) beside the terminal total from the sources (10.5397 pW), and ``tests/test_leakage.py`` compares the device sum with the terminal total in every state of INV_1 and works the pfet's gate-induced drain current out from the model's formula. The flip-flop bench waits for DFSR_1.
     - built for INV_1
   * - R7
     - Contacted gates at the 0.46 um site pitch leave poly pads 0.19 um apart, and separate NPC squares break npc.2.
     - high
     - One row of poly contacts. Each pad may shift sideways between its neighbouring gates, and the router picks the shift from a set of places that keep every pad and its poly bridge 0.21 um from the others. NPC is one strip across the cell, and transmission gates take two neighbouring columns.
     - XOR2_1 and FA_1 pass drc in both decks with one row of poly contacts. XOR2_1 is 11 sites, within the estimate of 10 to 11, and FA_1 is 28 sites against the estimate of 18 to 22 (see the README, "Cells").
     - built, FA_1's width over the estimate
   * - R8
     - About 3,400 points at 4 to 5 s of model loading each take about 128 minutes on 2 cores.
     - high
     - Decks of 49 points of one cell and corner (one table) over as many ngspice processes as there are cores, with the points and the CPU time a point printed. The decks read the corner's section of the kit's models line by line, which ngspice loads in about 0.35 s, where ``.lib FILE SECTION`` took about 10 s.
     - ``valley.characterise`` prints each cell's points, decks, wall time and CPU time a point. INV_1 has 100 points a corner (98 transients and 2 operating points) and XOR2_1 396. In ``make check`` on 2026-12-20 on 8 cores, XOR2_1 took 0.134 s of CPU a point at tt_025C_1v80 and 0.186 s at ss_100C_1v60, INV_1 0.027 and 0.032 s, and the whole of ``make check`` took 414 s. At those rates the plan's 7,532 points of INV_1, XOR2_1, FA_1 and DFSR_1 at both corners take about 10.0 minutes on 2 cores (see the README, "Run time").
     - built
   * - R9
     - The flow's floorplan and resize steps need tie and buffer cells, and one- and two-site gaps break nwell.2a.
     - high
     - A project OpenROAD script without resizing, tie repair or clock tree, with FILL_1 in every gap.
     - ``block/flow.tcl`` places and routes the block netlist (the 4-bit ripple adder of four FA_1 cells, with one XOR2_1 for the overflow flag and one INV_1 for the inverted carry out) with taps every 14 um and FILL_1 in every gap, and signoff's routed check passes on the streamed GDS (DRC in both decks and LVS). The platform folder waits for buffers, ties and fillers.
     - built
   * - S1
     - A pass-transistor XOR2_1 holds X from its input pin A, so current enters at the inputs, and VPWR plus VPB misses part of its leakage and energy.
     - high
     - Leakage and energy of every cell are the sum of voltage times current over VPWR, VPB and every input pin, in Liberty and on both sides of the kit comparison. Since T2 no input pin reaches a source or drain, so the input terms are gate currents only.
     - ``valley.characterise`` and ``valley.leakage`` count every input pin, and ``doc/leakage.md`` prints the input term of XOR2_1 apart in every state (0.000 pW, because the kit's models print zero gate current). The report compares XOR2_1 at tt_025C_1v80 with A = 1 and B = 0 with the power of every device current.
     - built
   * - S2
     - XOR2_1 without an output stage puts its output load on the gate that drives A, which a single Liberty pin capacitance cannot express.
     - high
     - XOR2_1 drives X from an inverter on its inner XNOR node and, after T2, takes A and B through inverters as well.
     - ``tests/test_netlist.py`` refuses the bare 8-transistor circuit (``tests/cases/XOR2_BARE.spice``) and names the pin and the device. The arcs check of ``signoff run`` passes XOR2_1 at both corners.
     - built
   * - S3
     - A logic cell and a tap placed diagonally across a VPWR rail, with TAP_1 drawing no hvtp, leave two hvtp regions that meet only at a corner.
     - high
     - TAP_1 and FILL_1 draw the hvtp band across their full width, as the kit's own tap cells do. FILL_2 must draw it too.
     - ``tests/test_hvtp_corner.py`` places INV_1 and TAP_1 on two mirrored rows that meet at such a corner and runs the kit's KLayout deck. Without the band it reported hvtp.1 and hvtp.2 markers, and with it none. The abutment check of ``signoff run`` passed both, because it places cells side by side and each above itself only. ``tests/test_write.py`` reads the band back from the GDS of TAP_1 and FILL_1.
     - built for TAP_1 and FILL_1
   * - T1
     - COUT = A H' + CIN H is a multiplexer of the inputs A and CIN, and its complement needs A' and CIN', which modules I to III never make.
     - high
     - Inverters on A, B and CIN; module III fed A' and CIN' gives COUT', module II fed CIN' gives SUM', and each is inverted (28 transistors).
     - ``cells/FA_1.spice`` has the 28 transistors, and its header names each stage and the library's departure from the paper. ``tests/test_netlist.py`` accepts FA_1 and refuses the same adder without its input inverters (``tests/cases/FA_OUTINV.spice``), naming the pin and the device, and ``valley.leakage`` finds FA_1's five isolation stages in its extracted netlist. In ``signoff run signoff/valley.toml`` on 2026-12-20, FA_1 passed lvs, logic, liberty and arcs at both corners. Its width is 28 sites against the estimate of 18 to 22, which stands in ``signoff/pending``.
     - built, width over the estimate
   * - T2
     - With an output inverter only, B held at 0 and A rising, the XNOR node discharges through N2 into net B, so B's driver sits in series with the only path.
     - high
     - Input pins drive gates only. XOR2_1 has inverters on A and B, and the netlist stage checks the rule before placement.
     - ``tests/test_netlist.py`` refuses ``tests/cases/XOR2_OUTINV.spice`` (the core on A and B with an output inverter only), naming pin A and device XP1, and accepts XOR2_1 and INV_1. The arcs check passes XOR2_1 at both corners.
     - built for XOR2_1
   * - T3
     - With pass inputs, A falling with B held at 1 charges the XOR node from B's driver, energy that no supply, switching pin or pin capacitance counts.
     - medium
     - Removed by T2: the inputs take only gate charge, which the pin capacitance counts.
     - The arcs check compares XOR2_1's internal energy with signoff's own simulation at both corners, and passes.
     - built
   * - T4
     - At ss_100C_1v60 an off pfet_01v8_hvt with drain areas draws mostly junction current, so splitting leakage by terminal mislabels the mechanism.
     - medium
     - The leakage study splits each state per device and mechanism from the operating point, checks the parts against the terminal total, and compares one state with a hand sum.
     - ``valley.leakage`` splits every state of INV_1, XOR2_1 and the kit's cells into channel, gate-induced drain and source, junction, gate and impact ionisation, checks each against the terminal total within 2%, and shows XOR2_1 with A = 1 and B = 0 term by term. XOR2_1 was sized from single-device runs of the schematic, and the device floor has not been repeated on extracted netlists.
     - partly built
   * - U1
     - The step that a transient's edge needs held through a fixed window of 2 ns plus six times 20 kOhm times the load after the ramp, so about four fifths of the forced steps came after the edges and XOR2_1 cost 0.71 to 0.93 s of CPU a point. The same window was short for XOR2_1 at ss_100C_1v60, which spends 1.26 ns of delay and 0.92 ns of slew in a 2.10 ns run.
     - high
     - A run ends (ngspice ``stop when``) once its ramp is over, every output is within 0.2% of the supply from its rail and VPWR draws under 0.1 uA. It may last 20,000 of its steps after the ramp, and one that reaches that count stops its cell with an error that names the deck. The largest step is a fiftieth of the output edge's time scale, at least 1.5 ps, instead of the shorter of that and the ramp, and ngspice integrates each supply's charge on a 1 pF capacitor. An analysis that ngspice gives up is an error.
     - ``tests/test_characterise.py`` runs both edges of one grid point an arc of INV_1 and XOR2_1 at both corners at the step and at a tenth of it, and requires delay and transition within 0.5% or 1 ps and energy within 0.5%, with the bound's cases just inside and just past it, a run that reaches its step count and two batchings that give identical tables. ``tests/test_ngspice.py`` fails a deck whose transient gives up. Side by side on 2026-12-20, with two ngspice processes each, XOR2_1 at both corners took 623 s of CPU with the characteriser of 279520b and 111 to 117 s with this one (18%). ``python -m valley.liberty --against`` found every figure of the rebuilt Liberty within the step bound of the one committed before, and ``signoff run signoff/valley.toml`` passed arcs 127 of 127.
     - built
   * - U2
     - Ranking placements adds no track. Every boundary between gate columns has the same five met1 tracks and one li1 track above the poly contacts, and poly contacts 0.48 um apart leave no li1 path across the contact row, so a placement whose nets need more at a boundary fails at every spread. CASE_MUX2 routed at no spread, and the placer's count of crossings by slot read 0 for multiplexers and latches whose contacts sat at different x.
     - high
     - The placer keeps a cut budget. At each boundary between gate columns it counts by x the nets that must pass, against the met1 and li1 tracks that pass it, and a net that must cross the contact row on met1 counts twice. Each net whose n and p contacts share no column gets one boundary opened beside one of its contacts, where the two poly contacts are kept 0.68 um apart so that li1 crosses, and every placement is offered with and without its openings. Candidates are ranked by sites, then by boundaries over budget, then by the nets summed over every boundary. The router applies every spacing rule within a net too (licon.2, ct.2, poly.2 between contacts that do not merge, li1 and met1 notches, and the net's own pin landing), joins neighbouring gates of one net by a poly strap with one contact, and keeps a wider diffusion poly.4 from the narrower device's gate, with the gate pitch that poly.7 then needs.
     - ``tests/test_place.py`` (a boundary at 6 of 6 and at 7 of 6, one opening per crossing net in both name orders, ranking fed in every order) and ``tests/test_route.py`` (each within-net rule just at and just past its value). ``make cases`` lays out all 14 cases clean in drc, lvs and abutment, CASE_MUX2, CASE_CARRY and the latch among them. The budget does not yet pick the placement that routes first, and the latch routes only with 0.6 um added to every gate pitch: ``signoff/pending`` keeps this open.
     - partly built
   * - U3
     - XN1 and XN2 of module I are lone n pass devices to XNOR, and XP1 and XP2 lone p pass devices to XOR, by design. A structural rule that refuses a transmission gate with one half missing therefore refuses XOR2_1 and FA_1, and a looser one checks nothing.
     - high
     - The netlist stage evaluates every input state at switch level with strengths. A level that reaches a net only through an n device passing a one, or a p device passing a zero, is weak, and feedback is iterated until nothing changes, with each still unknown gate net assumed low and high in turn so that a latch keeps both of its levels. Every net that drives a gate or a port must settle strong, without floating and without joining VPWR to VGND. In module I, XP3 restores XNOR and XN3 restores XOR, so XOR2_1 is accepted.
     - ``tests/test_switch.py`` accepts INV_1, XOR2_1, the layout cases and a transmission-gate latch, and refuses XOR2_1 without XP3 (``tests/cases/SWITCH_XOR2_NO_XP3.spice``, naming XNOR and the state A=0 B=0), a stage whose sides are not duals, a p device and an n device on two inputs that fight, a transmission gate with its p half missing and a ring of three inverters. ``tests/test_netlist.py`` checks that the build refuses them with their messages.
     - built
   * - U4
     - With the 0.52 um n row and fingers of at least 0.42 um, an nfet_01v8 from 0.525 to 0.835 um or from 1.045 to 1.255 um cannot be drawn at all, nor a p device from 0.80 to 0.835 um in the 0.795 um p row, and the folder refused such a device only when it reached it.
     - medium
     - ``valley/tech.py`` publishes the widths that each row can draw, whole or in up to eight fingers, and the folder splits by the same function. The netlist stage refuses any other width and names the nearest drawable widths, for example "device XN1 (nfet_01v8, W = 0.64 um) cannot be drawn in the 0.52 um n row, whole or in fingers of at least 0.42 um; the nearest drawable widths are 0.52 and 0.84 um".
     - ``tests/test_tech.py`` compares the published ranges with the folder at every W on the grid from 0.36 to 4.0 um in both rows and checks each limit and the width just past it. ``tests/test_netlist.py`` refuses ``tests/cases/WIDTH_INV.spice`` with the message above. No sizing sweep exists yet to take its widths from the published ranges.
     - built
   * - U5
     - A bench that checks only SUM and COUT against addition passes a block that feeds the overflow XOR2_1 with C2 and C3 instead of C3 and C4, and so does the routed check against the same Verilog.
     - medium
     - The block's bench (``block/valley_block_tb.v``, ``make block-bench``) applies all 512 vectors of A, B and CIN to the block netlist with the cells' Verilog models and compares SUM and COUT with addition, the overflow flag V with (A3 == B3) && (S3 != A3), and COUT_N with the complement of COUT.
     - ``tests/test_block_bench.py`` applies ``tests/faults/block_overflow_c2_c3.patch`` (XOR2_1 fed C2 and C3) and ``tests/faults/block_sum_bits_swapped.patch`` (two SUM bits swapped) to a copy of the netlist, and the bench must fail on each, with exactly the mismatches that a carry model in the test predicts (192 and 256 vectors). ``make check`` runs the bench on the committed netlist.
     - built
   * - V2
     - A longer-window energy check can never pass on a weakly held node. In XOR2_1's state A = 0, B = 1 module I's pull-up node is passed low by a p device and creeps for hundreds of nanoseconds, drawing a tail mostly through VPB that adds 0.1 to 0.2 fJ for every tenfold time, while the run stopped on the VPWR current alone.
     - high
     - Every run stops only once each of VPWR, VPB, VGND and VNB carries less than 0.1 uA, read through a low-pass filter that cancels the trapezoidal method's alternating part, and the outputs are within 0.2% of their rails. Internal energy is the supply charge up to the stop less the leakage of the state after the edge over the run, and the later drift counts as leakage. The README states the definition, the quiet limit and the drift of XOR2_1 up to 30 ns (``python -m valley.characterise XOR2_1 --until 30``): at most 0.251 fJ, 0.73% and 0.86% of the larger of the energy and half the toggle energy at the two corners.
     - ``test_a_tighter_stop_agrees`` in ``tests/test_characterise.py`` compares one point per arc of INV_1, XOR2_1 and FA_1 at both corners, the weakly held state of XOR2_1 included, with a run whose settling band and quiet limit are ten times tighter, within the step bound. ``test_stop_at_first_crossing_is_caught_by_a_tighter_stop`` applies ``tests/faults/char_stops_at_first_crossing.patch`` to a copy, and the comparison fails. ``test_energy_takes_the_leakage_of_the_state_after_the_edge`` checks the definition in both orders of leakage, and ``test_drift_agrees_with_the_supply_current_summed_after_the_stop`` checks the drift against a second sum. Three energies of FA_1's CIN to SUM arc miss the bound by 0.61 to 0.96% and stand as expected failures and in ``signoff/pending`` (figure:FA_1:energy_stop).
     - built, three listed misses
   * - V4
     - With SET_B and RESET_B both asserted, releasing RESET_B first sets Q at once, which an edge-triggered model and a bench that compares only after clock edges both miss, and releasing both together races in NAND2 keepers.
     - high
     - DFSR_1's header states Q in each case: reset wins while both are asserted, RESET_B released first gives Q = 1 at once, SET_B released first keeps Q = 0, and a release together has no winner. ``cells/library.toml`` gives the same as ``both = "reset"`` and ``together = "race"``. The Verilog model, with X on a release together, and the accumulator's bench after every asynchronous change come with the next two issues.
     - ``make flipflop-bench`` (``python -m valley.flipflop function DFSR_1``) runs 83 steps on the extracted DFSR_1 at both corners, asserting and releasing SET_B and RESET_B in each order at each clock level and reading Q after every single change. In the run of 2026-12-20 every step passed, and a release together left Q at 0 with CLK low and at 1 with CLK high, the opposite of the schematic, which is why no winner is named. ``tests/test_flipflop.py`` plants SET_B and D exchanged (``tests/cases/FF_DFSR_SWAPPED.spice``) and a slave without its reset device (``FF_DFSR_NO_SLAVE_RESET.spice``), and the bench fails each, naming the step.
     - built for the layout; Verilog model and block bench open
   * - W1
     - A latch with one more gate on its storage node whose output floats (a NAND2 missing its p device on the clock) or fights (an extra n device on the inverted clock) only while the latch holds one level was accepted by the netlist stage, and stopped only at the router.
     - high
     - The switch-level evaluation keeps every state that the feedback holds and checks every net in it. A net that floats or fights under the levels assumed so far is assumed too, at each level, without being required to hold it, so that the nets it drives settle. A held storage node that a strong device fights strongly is a held state too. The message names the net, the input state and the level that the feedback holds.
     - ``tests/test_switch.py`` refuses ``SWITCH_HELD_FLOAT``, ``SWITCH_HELD_FIGHT``, ``SWITCH_STORE_FIGHT`` and ``SWITCH_HELD_FLOAT_LOOP`` of ``tests/cases/`` (each accepted before the repair), checks that each fault shows only at its held level, and keeps the kit's latches and flip-flops accepted. A run over the 430 cells of the kit's hd netlist with up to seven inputs gave the same verdict before and after. ``SWITCH_WEAK_STORE_FIGHT``, a weakly held node fought strongly, is still accepted and stands as an expected failure.
     - built, one listed miss
   * - W2
     - A parameter given twice on one device line (``w=0.52 l=0.15 w=0.64``) was read as its first value, while ngspice takes the last.
     - medium
     - The reader refuses a repeated parameter in any case, naming the device, the line and both values.
     - ``test_parameter_twice`` and ``test_parameter_twice_case`` in ``tests/test_netlist.py`` (``tests/cases/READ_PARAM_TWICE.spice``).
     - built
   * - W3
     - A single-finger width off the 0.005 um grid (``w=0.4213``) was built as 0.42 um without a word.
     - medium
     - The reader refuses a width off the grid, whole or folded, and names the widths on the grid either side.
     - ``test_width_off_grid``, ``test_width_off_grid_case`` and ``test_width_off_grid_built_directly`` in ``tests/test_netlist.py``, and ``test_finger_count_off_grid`` in ``tests/test_fold.py``.
     - built
   * - W4
     - A second ``.subckt`` of the same name replaced the first without a word.
     - medium
     - The reader refuses it, in any mix of case, naming both lines.
     - ``test_subcircuit_twice`` and ``test_subcircuit_twice_case`` in ``tests/test_netlist.py``.
     - built
   * - W5
     - An instance of another subcircuit was refused as "expected d g s b model" or "unknown model", a ``;`` comment at the end of a line gave the same message, and the subcircuit name was looked up with regard to case although the README says case is ignored.
     - low
     - An instance is refused with a message that hierarchy is not read. Comments are cut as ngspice-45 cuts them, at ``;`` anywhere and at ``$`` at the start of a line or after a blank. The subcircuit is found in any case.
     - ``test_instance_refused``, ``test_instance_in_file_case``, ``test_instance_outside_case``, ``test_comments_cut_as_ngspice_does_case``, ``test_comment_after_device``, ``test_dollar_inside_a_word`` and ``test_subcircuit_found_in_any_case`` in ``tests/test_netlist.py``.
     - built
   * - W6
     - The folder split 0.845 um into fingers of 0.42 and 0.425 um, and wider devices into fingers up to seven grid steps apart, while the README said fingers are equal.
     - low
     - The fingers are equal where the grid allows and otherwise differ by one grid step, the wider ones last, and the README says so. No library cell or layout case changed.
     - ``test_split_rule_over_every_width`` (every drawable width in both rows), ``test_unequal_fingers_case`` (``tests/cases/READ_FOLD_UNEQUAL.spice``) and ``test_fingers`` in ``tests/test_fold.py``.
     - built
   * - W7
     - No test covered the cut budget's rule that a net crossing the contact row on met1 counts twice, and ``test_cut_budget`` worked out its expected demand with a copy of the code's own span loop. A new test then found that a net ending at a shared contact in a boundary's middle was counted there too, at some pitches, because the middle was not snapped to the grid as the contact is.
     - medium
     - The boundary's middle is snapped to the grid. The tests give their expected demand as numbers worked out from the column order. No library cell or layout case changed.
     - ``test_cut_budget_counts_a_met1_crossing_twice`` (fails with the 2 changed to 1), ``test_cut_budget_of_a_net_that_ends_in_the_boundary`` and ``test_cut_budget`` in ``tests/test_place.py``.
     - built
   * - W8
     - A cell that cannot route took 50 to 300 s to fail, against about 5 s for a success.
     - medium
     - Every routing attempt of a cell draws its passes from one budget of 500 router passes (FA_1 needs 463), which ``--passes`` raises, and a failed build prints its time.
     - ``tests/test_route_budget.py`` stops a cell that never routes at exactly its budget, counted by passes and not seconds, and routes INV_1 and CASE_NAND2 at exactly their count and not one fewer. A failure still takes 110 to 180 s for a 28- or 32-transistor netlist, which stands in ``signoff/pending`` (figure:cells:failure_time).
     - built, figure open
   * - W9
     - The pending row figure:cases:first_placement named six cases but left out CASE_NOR2_2 (fourth placement) and CASE_XOR2_AOI (ninth).
     - low
     - The row gives the placement at which every library cell and layout case routes, counted on 2026-12-20 by wrapping the router in a run of the build's placement loop, which also corrected CASE_AOI22 (seventh) and CASE_SUM (eighth).
     - The count was made once, outside the tests; the row is text.
     - built
