# Module I sizing and full adder delays

XOR2_1 and FA_1 share module I, the XOR/XNOR core of "Low-Power Adder Design for Nano-Scale CMOS" (section 3), so its sizing is chosen once for both cells. The core is slow at ss_100C_1v60. With B at 0 and A falling, XNOR rises through the n pass devices XN1 and XN2 only to a plateau one threshold below the rail, and XOR falls only through XN3, whose gate sits on that plateau, until XP3 turns on and restores XNOR. This study measures sizings of module I on their extracted layouts, chooses one by a rule stated before the results, and compares the full adders' delays on the same bench.

## Bench

`python -m valley.study` runs one ngspice deck for each cell and corner on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), wiring capacitances included. It takes its edges, ramps and run ends from the characteriser (valley-stack, Characterisation and views), at one input transition and one load.

| Item | Value |
| --- | --- |
| Models | the corner's section of the kit's combined library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, with `.option gmin=1e-15` |
| Input | a straight ramp of 0.07 ns from 20% to 80% of the supply, starting at 0.02 ns, with the other inputs held at their rails |
| Load | 4 fF on every output |
| Edges | every single-input edge: each input rising and falling, in every state of the other inputs in which it switches the output |
| Delay | from the input at 50% of the supply to the output's first crossing of 50% |
| 10% time | from the input at 50% to the output's last entry within 10% of the supply from its final rail (90% for a rising output, 10% for a falling one) |
| End of a run | the input ramp is over, every output is within 0.2% of the supply from its rail and the cell draws less than 0.1 uA from VPWR, within 20,000 steps after the ramp |
| Leakage | an operating point in each input state on the leakage bench of `valley.leakage`, the sum of V times I over VPWR, VPB and the inputs, with the mean and the worst over the states |
| Width | the LEF SIZE over the 0.46 um site, from the build's LEF or the kit's hd LEF |

| Corner | Models | Supply | Temperature |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.8 V | 25 C |
| ss_100C_1v60 | ss | 1.6 V | 100 C |

A measurement that ngspice cannot make (an output that never reaches 50% or its 10% band), a run that does not settle, or an output that ends off its rail stops the command with an error that names the deck and its log.

The delay and the 10% time were compared with hand calculations in `tests/test_study.py`. An inverter of ideal switches that flip at half the supply, 20 kOhm up and 10 kOhm down into 4 fF, must give RC ln 2 and RC ln 10 for each edge within 1%. Outputs that hold a plateau at 90.5% and at 89.5% of the supply must be timed at the plateau and at the final ramp, and an output that leaves its band again must be timed from its last entry. The bench's INV_1 delays must also agree within 0.5% with the committed Liberty at the same input transition and load. In the run below, XOR2_1's worst delays, 0.441 ns at tt_025C_1v80 and 1.454 ns at ss_100C_1v60, are those of the committed Liberty's tables at that point (0.4415 and 1.4542 ns), and its leakage is that of the Leakage report.

## Module I sizing

Each sizing changes only the devices of module I in the table. XP1 and XP2 stay at 0.55 um, the series pull-up XP4 and XP5 at 0.79 um, and the three inverters as in XOR2_1. Every width is drawable on the template, and a width of 0.84 um is two fingers of 0.42 um. The netlists are in `benches/sizing/`, each with a header that says what differs and why.

| Cell | XN1, XN2 (um) | XN3 (um) | XP3 (um) | Reason |
| --- | --- | --- | --- | --- |
| XOR2_1 | 0.42 | 0.42 | 0.55 | the current sizing |
| XOR2_S1 | 0.42 | 0.84 | 0.55 | XN3 pulls XOR down from the XNOR plateau harder, so XP3 turns on sooner |
| XOR2_S2 | 0.52 | 0.52 | 0.55 | the whole n row for all three n devices, in one finger, so no gate column is added |
| XOR2_S3 | 0.84 | 0.42 | 0.55 | XN1 and XN2 bring XNOR to its plateau sooner |
| XOR2_S4 | 0.84 | 0.84 | 0.55 | XOR2_S1 and XOR2_S3 together |
| XOR2_S5 | 0.84 | 0.84 | 0.79 | XOR2_S4 with the restoring XP3 across the whole p row, so XNOR reaches the rail sooner |

### Rule

A sizing is admissible when its mean leakage at ss_100C_1v60 is at most that of the kit's sky130_fd_sc_hd__xor2_1 on the same bench. Among the admissible sizings, every one whose worst delay at ss_100C_1v60 is within 5% of the least is taken as equally fast, and the narrowest of those is chosen, then the one with the lower mean leakage at ss_100C_1v60. If no sizing is admissible, the one with the least mean leakage at ss_100C_1v60 is chosen. A sizing that does not route takes no part.

The library is built for low leakage, and ss_100C_1v60 is the corner where XOR2_1 leaks less than the kit's xor2_1 and where module I is slowest, so both terms of the rule are taken there. Delays within 5% of each other are within the tolerance of sign-off's arcs check, and width then decides. `valley.study` applies the rule and prints the sizing that it picks.

### Results

The figures come from `make study JOBS=3` on 2026-12-20, with the generator of this release (ngspice-45). Each delay and 10% time is the worst over the eight edges, with the edge that set it.

| Cell | Sites | tt_025C_1v80 delay (ns) | tt_025C_1v80 10% time (ns) | tt_025C_1v80 leakage mean / worst (pW) | ss_100C_1v60 delay (ns) | ss_100C_1v60 10% time (ns) | ss_100C_1v60 leakage mean / worst (pW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| XOR2_1 | 11 | 0.441 (A fall, !B) | 0.497 (A fall, !B) | 8.588 / 10.540 | 1.454 (A fall, !B) | 1.541 (A fall, !B) | 14.229 / 16.188 |
| XOR2_S1 | 16 | 0.473 (A fall, B) | 0.544 (A fall, B) | 8.617 / 10.599 | 1.408 (B fall, !A) | 1.485 (B fall, !A) | 16.051 / 17.634 |
| XOR2_S2 | 20 | 0.499 (A fall, !B) | 0.577 (A fall, !B) | 8.686 / 10.670 | 1.400 (A fall, !B) | 1.497 (A fall, !B) | 22.901 / 25.250 |
| XOR2_S3 | 20 | 0.441 (A fall, !B) | 0.526 (A fall, !B) | 8.654 / 10.602 | 1.434 (A fall, !B) | 1.573 (A fall, !B) | 24.010 / 26.969 |
| XOR2_S4 | 20 | 0.449 (A fall, !B) | 0.505 (A fall, !B) | 8.683 / 10.662 | 1.288 (A fall, !B) | 1.380 (A fall, !B) | 24.976 / 29.005 |
| XOR2_S5 | 20 | 0.497 (B fall, A) | 0.571 (B fall, A) | 8.721 / 10.739 | 1.283 (A fall, !B) | 1.364 (A fall, !B) | 24.794 / 28.643 |
| sky130_fd_sc_hd__xor2_1 | 7 | 0.182 (A fall, B) | 0.315 (A fall, B) | 2.423 / 3.126 | 0.264 (A fall, !B) | 0.446 (A fall, B) | 15.026 / 17.330 |

Every sizing routed, 5 to 9 sites wider than XOR2_1. The generator of commit 7bad19b refused XOR2_S2 ("routing did not settle in 22 iterations; unrouted nets: AN B BN XNOR XOR"), and the same run on it gave the other rows of the table unchanged.

Only XOR2_1 is admissible, so the rule chooses it, and module I keeps its current sizing: XN1, XN2 and XN3 0.42 um, XP1, XP2 and XP3 0.55 um, XP4 and XP5 0.79 um. At ss_100C_1v60 the fastest sizing, XOR2_S5, is 12% faster than XOR2_1 (1.283 against 1.454 ns), but it leaks 74% more on average (24.794 against 14.229 pW, 1.65 times the kit's xor2_1) and is 9 sites wider. Every sizing stays at least 4.8 times as slow as the kit's xor2_1 at ss_100C_1v60, and each one's slowest edge there is the plateau case, a falling input with the other input low. At tt_025C_1v80 the sizings change the mean leakage by at most 1.6%.

## Full adder delays

The same bench runs the arcs A to SUM, A to COUT, CIN to SUM and CIN to COUT of each full adder, with 4 fF on SUM and on COUT. Each figure is the worst delay over both input edges and every state of the other inputs in which the arc switches its output, with the edge that set it. The figures of sky130_fd_sc_hd__fa_1 come from the same `make study JOBS=3` run.

| Arc | Corner | sky130_fd_sc_hd__fa_1 delay (ns) | sky130_fd_sc_hd__fa_1 10% time (ns) | FA_1 delay (ns) | FA_1 10% time (ns) |
| --- | --- | --- | --- | --- | --- |
| A to SUM | tt_025C_1v80 | 0.609 (A fall, !B&CIN) | 0.667 (A fall, !B&CIN) | 0.908 (A fall, !B&!CIN) | 0.960 (A fall, B&!CIN) |
| A to COUT | tt_025C_1v80 | 0.464 (A fall, !B&CIN) | 0.516 (A fall, !B&CIN) | 0.973 (A fall, !B&CIN) | 1.016 (A fall, !B&CIN) |
| CIN to SUM | tt_025C_1v80 | 0.544 (CIN fall, !A&B) | 0.602 (CIN fall, !A&B) | 0.342 (CIN fall, !A&B) | 0.407 (CIN fall, !A&B) |
| CIN to COUT | tt_025C_1v80 | 0.402 (CIN fall, !A&B) | 0.453 (CIN fall, !A&B) | 0.324 (CIN fall, A&!B) | 0.375 (CIN fall, A&!B) |
| A to SUM | ss_100C_1v60 | 1.053 (A fall, !B&CIN) | 1.138 (A fall, !B&CIN) | 2.879 (A fall, !B&CIN) | 2.980 (A fall, !B&CIN) |
| A to COUT | ss_100C_1v60 | 0.794 (A fall, !B&CIN) | 0.876 (A fall, !B&CIN) | 3.061 (A fall, !B&CIN) | 3.128 (A fall, !B&CIN) |
| CIN to SUM | ss_100C_1v60 | 0.939 (CIN fall, !A&B) | 1.021 (CIN fall, !A&B) | 0.517 (CIN fall, !A&B) | 0.608 (CIN fall, !A&B) |
| CIN to COUT | ss_100C_1v60 | 0.683 (CIN fall, !A&B) | 0.764 (CIN fall, !A&B) | 0.531 (CIN fall, A&!B) | 0.605 (CIN fall, A&!B) |

A measurement of the kit's fa_1 made when this work was planned ("FA_1 and the 4-bit ripple adder block", section "Views and comparison") gave 0.609, 0.464, 0.544 and 0.402 ns at tt_025C_1v80 and 1.053, 0.794, 0.939 and 0.683 ns at ss_100C_1v60. All eight figures of this run are the same to the 0.001 ns given.

FA_1's figures come from `python -m valley.study delays --cell FA_1 --arc A:SUM --arc A:COUT --arc CIN:SUM --arc CIN:COUT --jobs 4` on 2026-12-20, on the 28-site FA_1 of this release.

FA_1 is faster than fa_1 on both carry-in arcs at both corners. CIN to COUT, the arc that a ripple adder repeats from bit to bit, takes 0.324 against 0.402 ns at tt_025C_1v80 and 0.531 against 0.683 ns at ss_100C_1v60, and CIN to SUM 0.342 against 0.544 ns and 0.517 against 0.939 ns. CIN reaches SUMN and COUTN through one inverter and a transmission gate, while H is already settled. Both A arcs are slower, 1.5 to 2.1 times fa_1's at tt_025C_1v80 and 2.7 to 3.9 times at ss_100C_1v60, because A changes H through module I, whose XNOR plateau sets XOR2_1's worst delay too. Every worst A edge is A falling, the edge that sets XOR2_1's worst delay too.
