# Sizing of shmixer

`aalsize size` (`make size`) computes every device of `shmixer` from the transistor tables (`doc/tables.md`) with the LO applied, and writes them to `build/sizes/shmixer.json`, named after the specification, from which the netlists, the layout and the own extraction are drawn. The record holds the digest of the specification's text, and every reader refuses a record of another specification or another version of it (`doc/shmixer.md`). The specification holds only the supply and temperature ranges, the LO and RF plans and the targets. The record also carries the bias of each CI corner, the predictions at tt, the figures of the sizing's own transients, those of the held-code transients at each process's window centre, the 30 mismatch samples at the held tt code, IIP3 at each CI corner, and every target's verdict with its misses. `aalsize/mixer/size.py` holds the method, `aalsize/mixer/benches.py` the benches it runs on the schematic, `aalsize/mixer/window.py` the held-code window study and `aalsize/mixer/goals.py` the targets that the sizing and the study both judge against.

## Method

The sizing works at the five CI corners of the specification's ranges: tt at the typical supply and temperature, ss at the low supply hot and cold with worst-case passives, and ff at the high supply cold and hot with best-case passives. For the default specification these are the locked `[[corner]]` rows, which a test holds.

| Step | Choice | Rule |
|---|---|---|
| LO input | cap_cmim of ten times the gate net's capacitance, rppd from the gate net to `vb_lo` | the resistor gives the gate network a time constant of two LO periods, and the gate amplitude follows from the source, the coupling capacitor, the resistor and the gate net's capacitance |
| Quad | L 0.5 um, fingers of 2 um | gate biased 100 mV below its threshold at tt, width for a core current of 1.7 mA with the LO applied; the length and the overdrive are the choice of the quad area study (section Quad area over mismatch) |
| RF pairs | L 0.13 um, fingers of 5 um | gm/ID of 22 at the mean current of each device at tt, `cs_p` at 0.30 V plus the spiral's DC drop |
| RF input | cap_cmim of four times the gate capacitance of the two devices on each input, rppd of 2 kohm to `vb_rf` | |
| Load | rppd of 8 kohm | |
| Bleeder | sg13_lv_pmos, L 1 um, fingers of 5 um | gm/ID of 8 at tt, widened until every corner needs a gate no lower than 0.15 V |
| IF level | 0.62 times the supply | the target of the common-mode servo |
| IF filter | cap_cmim across the IF outputs | differential pole at 105 MHz with the loads and the bench load, low enough that the 2f_LO residue of the mismatch samples keeps 1 dB inside its limit |
| Le and C_e | among three inductor2 geometries near 5, 7.5 and 10 nH | C_e puts the gain peak of the loaded L-section at 2f_LO, and the geometry with the largest current gain that holds the modulation bound is taken, or else the one nearest to it |

The LO input is not matched to 50 ohm. With a 50 ohm termination the gate saw half the source's EMF, 0.32 V peak for 0 dBm, and no LO bias reached the gain target at 125 C (finding 17). The gate net now carries only the quad's gates, its wiring and the bias resistor, so the gate sees most of the EMF, and the quad is biased below its threshold. It then conducts for less than half of each LO period, and its current carries a larger 2f_LO share at a lower mean.

Each transistor is drawn with a whole number of fingers of one of the tables' finger widths and is looked up at that width, since the kit's PSP model gives a current density that rises by about a third from 2 um to 5 um fingers (`doc/tables.md`). The quad's mean current over an LO period comes from the table at each instant's gate voltage and drain voltage. A gate swung below the table's first point, 0 V, takes the current at that point, the off device's leakage. The drain voltage carries the 2f_LO swing that the tank builds at `e_p`, which is the impedance at `e_p` times the quad's 2f_LO current, so the prediction includes the quad's loss in triode at the LO peak. The L-section is solved in Python as a two-node network: the quad's drain capacitance, C_e and the wiring at `e_p`, the spiral model with its substrate branches, and at `cs_p` the two RF devices' source conductance and capacitance from an ngspice .op of one unit at its bias, with the wiring. Its gain peak sets C_e, and its current gain at 2f_LO sets the modulation into the RF pair.

Each corner's quad bias starts where the quad draws the design current of 1.7 mA with the LO applied, and the steering then moves it on the transients' figures. `vb_rf` holds `cs_p`, and the benches drive `vb_bleed` from an ideal common-mode servo that holds the IF level.

## LO input

The gate net's capacitance is the four gates of one LO device from the table at the tt bias, 56.2 fF, and 55 fF of wiring from the own extraction of the first full-swing layout. The extracted gate nets carry 39 to 46 fF of wiring, of which 14 fF couple the gate tracks of the two antiphase devices and count twice. These are the figures of the sizes record that `make size` writes for the default specification.

| Figure at f_LO | Value |
|---|---|
| Gate net capacitance with its wiring | 111.2 fF |
| Coupling capacitor (`lo_coupling`, 27.17 um square) | 1112 fF |
| Bias resistor (`lo_bias`, w 0.5 um, l 2.38 um) | 1363 ohm |
| Time constant of the gate network | 1.67 ns, two LO periods |
| Share of the source's EMF on the gate, with the wiring | 0.879 |
| LO amplitude on the gate, with the wiring | 0.556 V peak |
| LO amplitude on the gate of the schematic, which has no wiring | 0.581 V peak |
| Input impedance of each LO input | 591 - j795 ohm |

The sizing checks the amplitude against its own conversion transient at tt, where half the peak-to-peak voltage of `g_lo_0` over the window is 0.563 V, 3.1 percent below the schematic's prediction. A difference above 5 percent is printed as a miss, and `test_gate_amplitude_against_the_transient` holds the same band. The time constant is the settling of the gate network alone. The settling of `vb_lo` after a code step also depends on the output of the bias cell, which is not built yet.

## Steering and reports

Unless `--no-steer` is given, the sizing runs at every CI corner a conversion transient and an LO-distortion transient with `lo_180` shifted by 2 degrees, both on the schematic with the bench conventions of the plan. After each round a corner's quad bias moves by 20 mV. It is lowered when the LO ratio lies above its target of -33 dBc (the limit of -30 dBc less the specification's margin) or the core current above its target. It is raised when the gain lies below its target of 4 dB (the limit of 3 dB plus the margin), or else when the modulation lies above its bound, but only while the LO ratio lies more than 1 dB below its target, since the ratio worsens as the bias rises. Three such rounds are allowed. After the steering the sizing runs the ratio at 5 degrees at every corner, the ratio with Le shorted at tt and ss_hot_low, an .ac at tt with the quad biased at its LO-on mean current and the LO off, the held-code transients of the window study (section Held-code window), the 30 mismatch samples at the held tt code (section Mismatch samples in CI) and the two-tone transient at each CI corner with its process's held code (section IIP3). The summary says "not run" where a run was not made, as in the Le-shorted column at the other three corners.

Every transient starts its Fourier window after a settling time. The window is a whole multiple of the grid period of the tones that the bench drives, the reciprocal of the greatest common divisor of their frequencies, so that it holds a whole number of periods of every tone. The conversion and LO-distortion transients also settle for a whole number of grid periods, each the shortest such multiple that lasts at least the time below. A plan whose conversion grid is longer than four IF periods is refused with its period.

| Transient | Tones | Shortest settling | Shortest window | Default plan | f_LO 1.235 GHz, f_RF 2.48 GHz |
|---|---|---|---|---|---|
| Conversion | f_LO, f_RF, f_IF | 100 ns | 100 ns | 100 ns and 100 ns on a 100 ns grid | 200 ns and 200 ns on a 200 ns grid |
| LO distortion | f_LO | 100 ns | 20 ns | 120 and 24 LO periods | 124 and 25 LO periods |
| Two-tone | f_LO and both tones of `plan.twotone_hz` | 100 ns, not whole | one grid period | 100 ns and 2 us on a 2 us grid | 100 ns and 2 us on a 2 us grid |

The two-tone transient (`benches.twotone`) drives each tone of `plan.twotone_hz` at the available power `plan.twotone_dbm` from the one RF source and balun of the conversion transient. A two-tone plan whose grid period is longer than four periods of its tone spacing is refused. IIP3 is read from the larger of the two third-order products against the smaller of the two fundamentals (`aalsize/measure/twotone.py`). The sizing runs this transient at each CI corner with its process's held code and judges `iip3_dbm` by the least of the five (section IIP3).

The core's current target leaves room for the bias cell. The supply-current row allows 4 mA, the specification's margin brings the target to 3.6 mA, and 0.4 mA of that is kept for the constant-gm reference, the `vb_lo` generator with its DAC, the `vb_rf` replica and the common-mode loop, so the core is held to 3.2 mA.

| Rule | Bound |
|---|---|
| Conversion gain | at least 4 dB |
| LO ratio at 2 degrees | at most -33 dBc |
| Core current with the LO applied | at most 3.2 mA |
| 2f_LO amplitude of the current through Le into the RF pair, over its mean | at most 0.9 |
| VDS less VDSAT of the RF pair and of the bleeders, lowest over the window | at least 0 |
| Quad's current at the LO peak against its current at a VDS of 0.5 V, from the table | loss of at most 35 percent |

A corner that breaks a rule is printed with the rule as a miss.

While the transients run, the sizing prints on the standard error one line as each step starts, with its number of runs, and one as each run ends, with its corner or folder and the runs done out of all, such as `corner transients round 1: ss_hot_low done, 2 of 5`.

### Targets

The first three rules are targets of the specification, and a miss of any target stops the flow. The others are the sizing's own rules, whose misses are printed and do not stop it. At its end the sizing prints every target of the specification with its limit less or plus its margin, its prediction at tt where the table model gives one, its worst figure over the steered CI corners, its worst over the held-code runs and its worst mismatch sample, each with the corner or seed it comes from, and a verdict.

| Target | Predicted | Simulated |
|---|---|---|
| `cg_db` | conversion gain on the schematic at tt | conversion transient |
| `idd_ma` | core current on the schematic at tt, against the core's 3.2 mA | conversion transient |
| `lo_ratio_dbc` | none | LO-distortion transient with `lo_180` at 2 degrees |
| `flo_if_dbc`, `f2lo_if_dbc` | none | conversion transient |
| `iip3_dbm` | none | two-tone transient at each CI corner with its process's held code (section IIP3) |
| `lo_ratio_dbc_mc`, `flo_if_dbc_mc`, `f2lo_if_dbc_mc` | none | the 30 mismatch samples at the held tt code, against the row's limit with 1 dB to spare (section Mismatch samples in CI) |
| `area_um2` | not judged, since the area is the layout's, which `make check-layout` and signoff measure | |

Where the transients ran they judge a target, and its prediction is printed beside them. With `--no-steer` only the predictions are judged, and the targets without one are printed as not judged for that reason. Where the committed window study belongs to other sizes, the held-code, mismatch and two-tone runs are not made. `iip3_dbm` and the three rows over mismatch are then printed as not judged with the study's refusal, the other targets are judged on the steered corners alone, and the tests of those runs fail. A target missed by any of its figures is named on the standard error with its figure and corner. The record is still written, with the misses listed under `missed`, and `aalsize size` ends with status 1. Every reader of sizes refuses such a record, so `make` stops before the netlists, and again on the next run. A specification asking 30 dB of gain, sized with `--no-steer`, ends with "conversion gain (cg_db) 9.92 dB predicted at tt against 31 dB" (`test_a_target_the_sizing_cannot_reach_stops_it_and_is_named`).

## Chosen sizes

These are the sizes that `make size` wrote for the default specification at 35c48b1 on this machine. Each transistor entry is one of the four units of its device, and the bleeder entry is the PMOS of one IF node, which the layout repeats in instances of 16 fingers.

| Entry | Device | Size |
|---|---|---|
| quad | sg13_lv_nmos | w 8 um, l 0.5 um, 4 fingers |
| rf | sg13_lv_nmos | w 80 um, l 0.13 um, 16 fingers |
| bleeder | sg13_lv_pmos | w 400 um, l 1 um, 80 fingers |
| load | rppd | w 1 um, l 30.68 um |
| lo_bias | rppd | w 0.5 um, l 2.38 um |
| rf_bias | rppd | w 0.5 um, l 3.62 um |
| tank_cap (C_e) | cap_cmim | 22.37 um square |
| if_cap | cap_cmim | 23.79 um square |
| lo_coupling | cap_cmim | 27.17 um square |
| rf_coupling | cap_cmim | 44.63 um square |
| le | inductor2 | w 3.9 um, s 2.1 um, d 70.4 um, 6 turns, 5.0 nH |

The quad is the choice of the area study (section Quad area over mismatch), 0.5 um long and 8 um wide in four fingers per unit, against 0.13 um and 4 um in two fingers for the first full-swing quad, whose mismatch left the LO ratio at -28 dBc in the worst of 30 samples (finding 28). Its gate capacitance grew the LO coupling capacitor from 21.98 to 27.17 um square and shortened the bias resistor from 3.78 to 2.38 um, and its drain capacitance shrank C_e from 22.7 to 22.37 um square. The IF capacitor grew from 22.25 to 23.79 um square for the pole at 105 MHz. The RF pair, the bleeders, the load and the IF level follow from the design current of 1.7 mA and the RF pair's gm/ID of 22, and came out as before. The full swing moved the quad's bias to 0.14 to 0.26 V over the corners, and the 0.5 um quad draws the design current about 0.1 V lower than the 0.13 um one. The layout of this record is 0.139 mm2 (`doc/shmixer.md`).

Of the three spiral candidates, the one near 5 nH gives the loaded L-section a current gain of 1.50 at 2f_LO in the table model. The 7.5 nH spiral, with C_e of 18.47 um, reaches 2.02, and the 10 nH spiral is refused, since its swing at `e_p` would take the quad's drain below the table's floor of 0.04 V. The table model puts the modulation of every candidate above its bound, so the sizing takes the one nearest to it.

| Corner | vb_lo (V) | vb_rf (V) | IF target (V) | vb_lo for the .ac (V) |
|---|---|---|---|---|
| tt | 0.2286 | 0.7479 | 0.744 | 0.4945 |
| ss_hot_low | 0.2588 | 0.7424 | 0.6696 | 0.5334 |
| ss_cold_low | 0.2525 | 0.853 | 0.6696 | 0.5605 |
| ff_cold_high | 0.141 | 0.7328 | 0.8184 | 0.4559 |
| ff_hot_high | 0.1845 | 0.61 | 0.8184 | 0.425 |

The steering raised tt by 20 mV, where the modulation lay above its bound with the LO ratio more than 1 dB inside its target, and lowered ss_hot_low by 40 mV in two rounds for its LO ratio. The other corners kept the bias that draws the design current in the table model.

## Predictions against ngspice

The predictions are made at tt at the sizing's bias before steering, 0.2086 V, once for the schematic and once for the layout, whose prediction adds the wiring that the own extraction of the first full-swing layout found on `e_p`, `cs_p` and the LO gate nets. `tests/test_sizing.py` runs the conversion transient and the .ac on the schematic at the same bias and holds each figure to its band, and runs the .ac on the own extracted netlist. The ngspice columns come from one conversion transient, two LO-ratio transients and the .ac on each netlist, the extracted one being the full own extraction of the layout with the balanced LO routing at 655c455, run outside CI with the sizing's benches at that bias. The conversion transient on the full extracted netlist took about 13 minutes of wall time on one core, with other runs sharing the machine.

| Figure | Predicted, schematic | ngspice, schematic | Predicted, layout | ngspice, extracted | Band |
|---|---|---|---|---|---|
| Conversion gain | 9.92 dB | 8.64 dB | 9.76 dB | 6.44 dB | 2 dB |
| Supply current | 1.835 mA | 1.853 mA | 1.687 mA | 1.604 mA | 15 percent |
| Gain peak of the loaded L-section | 2.415 GHz | 2.39 GHz | 2.400 GHz | 2.36 GHz | 5 percent |
| LO amplitude on the gate | 0.581 V | 0.564 V | 0.556 V | not probed | 5 percent |
| 2f_LO modulation into the RF pair | 1.47 | 0.92 | 1.47 | 0.95 | 0.15 |

The current, the resonance and the gate amplitude keep their bands on both netlists. The .ac on the extracted netlist peaks at 2.36 GHz with a current gain of 1.39 against the schematic's 1.45 at 2.39 GHz, and draws 1.68 mA against 1.72 mA with the LO off. The layout with the wider feeds (`doc/shmixer.md`, section Feed resistance) gave 6.97 dB and 1.620 mA in the conversion transient on its full extraction at the same bias, against 8.64 dB and 1.853 mA on the schematic in the same set of runs, 2.79 dB below the layout's prediction, and its .ac peaks at 2.40 GHz with a current gain of 1.41 and draws 1.69 mA. Those runs were made outside CI with the sizing's benches.

Two figures miss their band. The gain on the extracted netlist lies 3.32 dB below the layout's prediction, against 1.28 dB on the schematic. The 2.20 dB lost between the schematic and the extracted netlist are not in the prediction, which carries only the wiring capacitance at `e_p`, `cs_p` and the LO gates. On the layout with the RF pair of 75 um, which lost 2.08 dB the same way, dividing every wire resistor of the extracted netlist by 1000 raised the gain from 7.31 to 8.51 dB, so the wire resistance cost 1.20 dB and the wiring's capacitance the other 0.88 dB. That division was not repeated on this layout. No test holds the extracted gain to its prediction, and this miss is named in `doc/design_review.rst`. The modulation of the table model stays near 1.5, since its linear L-section does not see the RF pair cut off once the tail's 2f_LO amplitude passes its mean. The transient compresses it to 0.92. `test_conversion_modulation_against_the_prediction` stands as a listed miss (xfail), and the steering acts on the simulated modulation.

The LO ratio at that bias with `lo_180` at 2 degrees is -34.0 dBc on the schematic and -34.1 dBc on the extracted netlist, and with no phase error -140.6 and -63.5 dBc, which the balanced LO routing brought down from -45.6 dBc (`doc/shmixer.md`, section LO routing). The f_LO and 2f_LO residues at the IF, below -148 dBc on the schematic, are -46.5 and -36.2 dBc on the extracted netlist. The extraction symmetry check bounds the couplings by their effect on the LO ratio at the common sources, and leaves these residues to the rows `if_flo` and `if_2flo`.

## Corner figures

The figures come from the sizing's own transients in `make size` at 35c48b1 on this machine, at each corner's bias. The ratio columns are the f_LO to 2f_LO ratio in v(cs_p) - v(cs_n) with `lo_180` shifted, RF off.

| Corner | CG (dB) | IDD (mA) | Modulation | Ratio 2 deg (dBc) | Ratio 5 deg (dBc) | Le shorted, 2 deg (dBc) | vb_bleed (V) |
|---|---|---|---|---|---|---|---|
| tt | 8.78 | 2.00 | 0.92 | -33.7 | -25.7 | -33.4 | 0.613 |
| ss_hot_low | 4.42 | 1.58 | 0.91 | -33.2 | -25.2 | -32.2 | 0.503 |
| ss_cold_low | 11.01 | 1.99 | 0.88 | -33.8 | -25.9 | not run | 0.439 |
| ff_cold_high | 10.75 | 1.89 | 0.86 | -34.9 | -27.0 | not run | 0.786 |
| ff_hot_high | 5.51 | 1.72 | 0.91 | -33.0 | -25.1 | not run | 0.840 |

| Corner | min v(e_p) (V) | min v(cs_p) (V) | IF DC (V) | RF VDS - VDSAT (mV) | Bleeder VDS - VDSAT (mV) | Quad loss at the LO peak |
|---|---|---|---|---|---|---|
| tt | 0.222 | 0.273 | 0.744 | 184 | 201 | 22 percent |
| ss_hot_low | 0.252 | 0.287 | 0.670 | 134 | 142 | 20 percent |
| ss_cold_low | 0.222 | 0.275 | 0.670 | 108 | 176 | 15 percent |
| ff_cold_high | 0.228 | 0.275 | 0.818 | 236 | 277 | 15 percent |
| ff_hot_high | 0.244 | 0.281 | 0.818 | 262 | 232 | 24 percent |

The gain reaches its target of 4 dB at every corner, from 4.42 dB at ss_hot_low to 11.01 dB at ss_cold_low. The 0.13 um quad gave 5.97 dB at ss_hot_low at about the same current, and the 0.5 um quad's slower switching costs most of that difference at 125 C. The LO ratio at 2 degrees meets its target of -33 dBc at every corner, and the core draws 1.58 to 2.00 mA, inside its 3.2 mA. The RF pair and the bleeders stay in saturation, and the quad loses at most 24 percent of its current at the LO peak, inside its bound of 35 percent. The servo needs `vb_bleed` from 0.44 V to 0.84 V over the corners, the range the common-mode loop must cover. At 5 degrees the ratio lies between -25.1 and -27.0 dBc at every corner, so the planted 5 degree fault still fails the row everywhere. The tank improves the ratio by 0.3 dB at tt and 1.0 dB at ss_hot_low against the Le-shorted variant.

The modulation bound of 0.9 is missed at tt, ss_hot_low and ff_hot_high, by 0.02, 0.01 and 0.01, and each of them prints that miss. Below its threshold the quad's current is close to half-wave pulses, whose 2f_LO share is near its mean, and the tank's current gain of 1.2 to 1.8 raises it further. Raising the bias lowers the modulation only slowly while the ratio worsens. The bound stands for the ratio, which compresses once the tail current reverses, and the ratio meets its target at every corner with the modulation above 0.9. The bound stays the sizing's rule, and these corners stand as misses of it.

## Held-code window

A part is calibrated once, at 27 C and 1.2 V, and then holds its code at every temperature and supply of its process (finding 21). `make window` (`aalsize window`) finds for each process the window of `vb_lo` at 27 C inside which a held code meets every target at the four extremes of that process's supply and temperature, and chooses the temperature coefficient that the bias cell must give `vb_lo`. It runs outside CI. Its result is committed as `doc/shmixer_window.toml`, with the sweeps behind it in `doc/shmixer_window.json`, and the result carries the digests of the specification and of the sizes it belongs to. `make size` reads the result and runs the held-code transients at each window's centre. A result of other sizes or of another specification is refused, no held-code transient runs, and `test_the_held_code_holds_every_target_at_each_window_centre` fails.

### Method

Each process runs with its passives, tt with typical, ss with worst-case and ff with best-case resistors and capacitors, at its four extremes of -40 and 125 C and 1.08 and 1.32 V. So ss also runs at 1.32 V and ff at 1.08 V. A code that gives `vb_lo` = v at 27 C gives v + k (T - 27 C) at temperature T, where k is the coefficient. For each extreme the study runs the sizing's conversion and LO-ratio transients on a 20 mV grid of `vb_lo` wide enough for every coefficient tried, and at 27 C and 1.2 V the conversion transient on a 20 mV grid from 0 to 0.32 V. For each coefficient and each 27 C value on a 1 mV grid, the figures at each extreme are read linearly between the two simulated points around the held value, and the value passes when every target holds at all four extremes. The window is the widest run of passing values. A run that reaches either end of the sweep is refused, since its edge there would be the sweep's and not the design's. At every extreme `vb_rf` comes from the RF pair's table at the design current, as a replica would set it, and `vb_bleed` from the ideal servo.

| Target at each extreme | Limit |
|---|---|
| Conversion gain | at least 4 dB |
| Core current | at most 3.2 mA |
| LO ratio at 2 degrees | at most -33 dBc |
| f_LO and 2f_LO at the IF, each | at most -33 dBc |

The coefficient is the one whose narrowest window is widest, with the sum of the widths breaking a tie.

### Windows

`make window` on this build gave the windows below. The lower edge of every window is set by the gain at the hot corner at 1.08 V, and the upper edge by the LO ratio at the hot corner at 1.32 V.

| Coefficient (mV/K) | tt | ss | ff |
|---|---|---|---|
| 0 | 0.198 to 0.226 V (28 mV) | 0.213 to 0.267 V (54 mV) | 0.144 to 0.187 V (43 mV) |
| -0.3 | 0.228 to 0.255 V (27 mV) | 0.243 to 0.282 V (39 mV) | 0.173 to 0.216 V (43 mV) |
| -0.6 | none | none | none |

The study chose 0 mV/K, whose narrowest window, that of tt, is 28 mV wide against 27 mV at -0.3 mV/K. The windows are a quarter to three fifths of those of the first full-swing quad (0.13 um, 109, 92 and 134 mV at 0 mV/K). The 0.5 um quad, slower than the 0.13 um one, gives about 1.5 dB less gain at 125 C and 1.08 V at the same current, and a ratio nearer its target at the hot corners, so the gain and the ratio targets leave less room between them there. With the full LO swing the core's current at a fixed `vb_lo` changes little with temperature, so `vb_lo` itself should not move with it. The bias cell's generator must therefore hold `vb_lo` constant over temperature, unlike a diode replica on a constant-gm current, which moves by about -0.8 mV/K.

A production test at 27 C and 1.2 V sees the supply current and the IF amplitude of the test tone. Inside each window at 0 mV/K they lie as below, from the study's conversion transients at 27 C. The core current is that of the core alone, without the bias cell.

| Process | Window at 27 C (V) | Centre (V) | DAC code at the centre | Core current at the edges (mA) | IF amplitude at the edges (mV) |
|---|---|---|---|---|---|
| tt | 0.198 to 0.226 | 0.2120 | 9 | 1.776 to 1.980 | 53.4 to 54.8 |
| ss | 0.213 to 0.267 | 0.2400 | 13 | 1.516 to 1.899 | 54.0 to 58.0 |
| ff | 0.144 to 0.187 | 0.1655 | 2 | 1.732 to 2.048 | 52.6 to 54.6 |

The three processes' current windows overlap from 1.78 to 1.90 mA, while their `vb_lo` windows are offset by about 30 to 50 mV from one another, so on the schematic a calibration that aims the 27 C core current between 1.78 and 1.90 mA lands inside the window of any of these three processes without knowing which it is. That overlap is 0.12 mA wide, against 0.59 mA for the first full-swing quad. On the extracted netlist the aim does not land inside the windows, since the slow part does not reach it at code 15 and the typical part reaches it only above its window. The sf and fs processes were not studied.

### DAC range

The DAC adds uniform steps of `vb_lo` (finding 22). The study takes the smallest step whose 16 codes reach every window's centre on the schematic with two codes to spare at each end of the range, for the processes between and beyond the CI corners, and put at least two codes inside every window, each a quarter step from its edges.

| Figure | Value |
|---|---|
| Code 0 | 0.1518 V |
| Step | 6.8 mV |
| Code 15 | 0.2538 V |
| Codes inside the tt window | 8 to 10 |
| Codes inside the ss window | 10 to 15 |
| Codes inside the ff window | 0 to 4 |

The code nearest each centre is 9 at tt (0.2130 V), 13 at ss (0.2402 V) and 2 at ff (0.1654 V). At about 7.3 mA/V of core current against `vb_lo` at tt a step moves the current by about 50 uA, 2.5 to 3 percent of it, against the trim_dac_step row's 0.5 percent.

### Held-code transients in CI

`make size` runs the conversion and LO-ratio transients at each window's centre, held at the four extremes of its process, and judges them against the targets of the study. `test_the_held_code_holds_every_target_at_each_window_centre` fails on any miss. With the coefficient of 0 mV/K `vb_lo` is the centre itself at every extreme. These are the figures of `make size` at 35c48b1 on this machine.

| Process | Extreme | CG (dB) | Core current (mA) | Ratio 2 deg (dBc) | Modulation |
|---|---|---|---|---|---|
| tt | tt_cold_low | 10.27 | 2.098 | -34.1 | 0.86 |
| tt | tt_cold_high | 11.18 | 2.097 | -34.1 | 0.87 |
| tt | tt_hot_low | 4.09 | 1.611 | -33.2 | 0.92 |
| tt | tt_hot_high | 5.39 | 1.611 | -33.2 | 0.91 |
| ss | ss_cold_low | 10.85 | 1.881 | -34.0 | 0.88 |
| ss | ss_cold_high | 11.67 | 1.881 | -34.0 | 0.88 |
| ss | ss_hot_low | 4.29 | 1.481 | -33.4 | 0.92 |
| ss | ss_hot_high | 5.54 | 1.481 | -33.3 | 0.92 |
| ff | ff_cold_low | 10.09 | 2.116 | -34.5 | 0.85 |
| ff | ff_cold_high | 11.02 | 2.114 | -34.5 | 0.85 |
| ff | ff_hot_low | 4.16 | 1.621 | -33.4 | 0.92 |
| ff | ff_hot_high | 5.42 | 1.622 | -33.3 | 0.92 |

Every target holds at every extreme, but with little to spare: 0.09 dB of gain at tt_hot_low and 0.2 dB of LO ratio at tt_hot_low and tt_hot_high, since each window's centre lies only 14 to 27 mV from its edges. The f_LO and 2f_LO residues at the IF lie below -110 dBc on the schematic, which has no mismatch. The modulation lies above its bound of 0.9 at the hot extremes, as at three of the CI corners.

## Quad area over mismatch

The LO ratio over mismatch decides the quad's gate area (finding 28). The ratio in v(cs_p) - v(cs_n) is the vector sum of two terms. The phase error of `lo_180` gives the first, and the quad's bias sets it, since a narrower conduction pulse carries more 2f_LO. The quad's mismatch gives the second, and the gate area sets it. The kit's mismatch model draws each instance's threshold with a deviation of 3.9 mV over the square root of its gate area in um2, so each device of four units gains a factor of two in area for every 3 dB that its mismatch term falls. With `lo_180` at +2 and -2 degrees the phase term adds to the mismatch term in one sign and subtracts in the other, so the worse sign of each sample is judged.

`make area` (`aalsize area`, `aalsize/mixer/area.py`) sizes three candidate quads, each a gate length and an overdrive at tt from which the sizing widens the quad until it draws the design current of 1.7 mA. Each candidate's LO ratio at tt runs over the 30 fixed-seed samples of the kit's MOS, resistor and capacitor mismatch sections, seeded with `.option seed` in the deck as `aalsize/mismatch.py` does, at three biases 120, 80 and 40 mV below the candidate's tt bias. The worst sample over the three biases and both signs is the candidate's figure. The study takes the smallest gate area whose figure keeps the row's limit of -30 dBc with 1 dB to spare, among the candidates whose every CI corner bias stays at or above 0.12 V, since a wider quad at a lower overdrive draws the design current at a lower bias and its ff windows then fall towards 0 V. Its result is committed as `doc/shmixer_area.toml`, with every run in `doc/shmixer_area.json`, and carries the digest of the sizes of the chosen candidate. The sizing reads its choice from that record, which must carry the digest of the specification's text, and `test_the_sizing_takes_the_committed_choice` holds the default's sizes record to the choice and its digest.

| Candidate | Unit | Gate area per unit (um2) | Gate net with wiring (fF) | Share of the LO EMF on the gate | Lowest corner bias (V) | Worst sample (dBc) |
|---|---|---|---|---|---|---|
| L 0.13 um, overdrive -140 mV | w 4 um, 2 fingers | 0.52 | 72.8 | 0.888 | 0.250 | -28.02 |
| L 0.25 um, overdrive -140 mV | w 6 um, 3 fingers | 1.5 | 86.3 | 0.885 | 0.165 | -30.01 |
| L 0.5 um, overdrive -100 mV | w 8 um, 4 fingers | 4.0 | 111.2 | 0.879 | 0.141 | -31.54 |

The study chose the quad of 0.5 um, 8 um wide in four fingers per unit, with 7.7 times the first quad's gate area. Its added gate capacitance costs 1 percent of the LO swing, and its drain capacitance takes 0.33 um off the side of C_e. At the bias 40 mV below its tt bias its worst sample is -31.54 dBc (seed 29, `lo_180` at +2 degrees), and at 120 mV below it is -32.00 dBc. The same 30 samples with the MOS mismatch alone give -32.01 dBc at that lower bias, so the quad's own mismatch is the whole of the mismatch term. An earlier run of the study, whose LO-ratio transient settled for 40 ns, also held a quad of 1 um, 12 um wide in six fingers, whose worst sample of -31.51 dBc matched the 0.5 um quad's at three times its area, with a share of 0.856, and it was left out of the study.

The held tt code of the window study, 0.212 V, lies 3 mV above the 0.5 um quad's tt bias and so above the study's three biases, where the ratio is about 0.3 dB worse for every 40 mV. The sizing's own 30 samples at that code in every `make size` are the confirmation (section Mismatch samples in CI).

The target of -33 dBc is out of reach within the design current and the LO drive. Without mismatch the phase term at 2 degrees is -34.6 to -35.5 dBc for the 0.5 um quad over the study's biases and -33.9 dBc at the held tt code, and no candidate's phase term lies below -36.1 dBc. The 1 um quad of the earlier run, with three times the area, lowered the mismatch term by about 4.8 dB but slowed the quad, whose phase term rose to -33.6 to -34.9 dBc, so its worst sample was no better. A longer gate at a lower overdrive, or a wider quad, draws the design current below the 0.12 V floor. The row's limit of -30 dBc holds with at least 1 dB to spare over the 30 samples, and the target of -33 dBc is missed by 1.88 dB at the held tt code, which the pending row `mixer:spec:lo_ratio_cs_mc` states.

### Mismatch samples in CI

Every `make size` runs, at tt with the held tt code of the window study, the LO-ratio transient with `lo_180` at +2 and -2 degrees and without phase error, and the conversion transient, each over the same 30 seeds, and the LO-ratio transient at both signs without mismatch. The rows `lo_ratio_dbc_mc`, `flo_if_dbc_mc` and `f2lo_if_dbc_mc` of the targets table judge the worst sample against the row's limit with 1 dB to spare, -31 dBc, and a miss stops the flow. The counts in the last two columns are of the samples above the limit of -30 dBc and above the target of -33 dBc. These are the figures of `make size` at 35c48b1 on this machine, at `vb_lo` of 0.212 V.

| Figure over 30 samples (dBc) | Worst | Mean | Sigma | Beyond the limit | Beyond the target |
|---|---|---|---|---|---|
| LO ratio, `lo_180` at +2 degrees | -31.12 (seed 29) | -33.91 | 1.24 | 0 | 7 |
| LO ratio, `lo_180` at -2 degrees | -31.50 (seed 25) | -34.00 | 1.21 | 0 | 4 |
| LO ratio, worse sign of each sample | -31.12 (seed 29) | -33.05 | 0.71 | 0 | 11 |
| LO ratio, no phase error | -41.66 (seed 29) | -52.95 | 7.39 | 0 | 0 |
| f_LO at the IF | -69.51 (seed 5) | -89.74 | 9.65 | 0 | 0 |
| 2f_LO at the IF | -31.07 (seed 7) | -46.21 | 8.85 | 0 | 1 |

The conversion gain over the same samples lies between 8.64 and 8.69 dB. Without mismatch the ratio is -33.95 dBc at +2 degrees and -33.91 dBc at -2 degrees. `test_the_mismatch_samples_add_to_the_phase_term_as_vectors` holds the mean power of the two signs against the phase term's power plus the mean power of the ratio without phase error within 0.3 dB, the vector sum that a sign or a factor of two in the phase error would break.

Every row over mismatch keeps its limit with 1 dB to spare, the LO ratio by 0.12 dB and the 2f_LO residue at the IF by 0.07 dB. The 2f_LO residue of seed 7 lies 15 dB above the mean. With the IF pole at 120 MHz it was -30.24 dBc, and the pole at 105 MHz took it inside the bound. Which mismatched devices give it was not examined. The first full-swing quad's samples put it at -32.87 dBc at worst (finding 28's runs).

## IIP3

The two-tone transient (`benches.twotone`) drives tones at 2.4095 and 2.4105 GHz, -25 dBm available each from the 50 ohm source through the ideal balun, with 100 ns of settling and a window of 2 us, the grid period of the LO and both tones. `aalsize/measure/twotone.py` reads the IF tones at 9.5 and 10.5 MHz and the third-order products at 8.5 and 11.5 MHz and takes IIP3 = P_in + (P_fund - P_IM3)/2 with the smaller fundamental and the larger product. `tests/test_twotone.py` holds it against a memoryless cubic of known IIP3 within 0.1 dB. Every `make size` runs it at each CI corner with its process's held code, and the target of -5 dBm (the row's -6 dBm plus the specification's margin) judges the least. These are the figures of `make size` at 35c48b1 on this machine.

| Corner | vb_lo (V) | IIP3 (dBm) | Smaller fundamental (mV) | Larger product (dBc) | IDD (mA) |
|---|---|---|---|---|---|
| tt | 0.2120 | -1.60 | 95.3 | -46.8 | 1.881 |
| ss_hot_low | 0.2400 | -2.94 | 57.3 | -44.1 | 1.484 |
| ss_cold_low | 0.2400 | -2.38 | 122.2 | -45.2 | 1.884 |
| ff_cold_high | 0.1655 | 0.08 | 125.5 | -50.2 | 2.117 |
| ff_hot_high | 0.1655 | -2.75 | 65.3 | -44.5 | 1.624 |

IIP3 meets its target at every corner with at least 2.06 dB to spare, so the RF pair keeps its gm/ID of 22. On the first full-swing quad the same bench gave -4.01 dBm at tt and -5.51 dBm at ss_cold_low with the held codes of its own window study. A run outside CI with the RF pair at gm/ID 18 and the 0.5 um quad, at biases 80 mV below each corner's bias, gave -1.36 dBm at tt against -4.38 dBm at gm/ID 22 at the same biases, for 1.6 dB less gain, so gm/ID is the lever if IIP3 falls short. `test_two_tone_at_the_held_tt_code_against_a_second_plan` runs a second pair of tones 4 MHz apart at -30 dBm at the held tt code, and holds its IIP3 within 1 dB of the sizing's and its supply current within 5 percent.


## LO drive tolerance

The gain hangs on the LO amplitude, since the quad is biased below its threshold (finding 30), and the LO ratio is as sensitive to the balance of the LO amplitudes as to their phases (finding 31). Neither is a row. `make lo-drive` (`aalsize lo-drive`, `aalsize/mixer/drive.py`) runs outside CI on the sizes record and the committed window study. At tt and at the held extreme with the least gain it runs the conversion, LO-ratio and two-tone transients with the EMF of all four LO sources scaled for 1 dB below and above the nominal power, and at tt the LO ratio without phase error with `lo_180` 0.2 and 0.5 dB weaker than the other phases, and the two tones at -30, -25 and -20 dBm each. Its page, `doc/shmixer_lo_drive.md`, holds every figure of the run on this build.

The weakest held extreme is tt_hot_low, where 1 dB less LO power gives 3.07 dB of gain, so the design keeps its aim of 3 dB there, by 0.07 dB. At tt the gain moves from 7.69 to 9.28 dB over the 2 dB of LO power, the LO ratio at 2 degrees stays between -33.0 and -34.3 dBc at both points, and IIP3 moves by about 1.9 dB for each dB of LO power, from -3.49 to 0.39 dBm at tt. The balance matters more than the power. With `lo_180` 0.2 dB weak the ratio without phase error is -36.05 dBc, and 0.5 dB weak it is -27.98 dBc, above the row's limit. The imbalance's term grows in proportion to it, 0.0157 and 0.0399 of the 2f_LO amplitude at the two points, so the ratio alone reaches -30 dBc at about 0.4 dB of imbalance, and where the imbalance's term adds to the 2 degree phase term of 0.020 at tt it spends the row's margin quickly. With mismatch as well the margin is smaller still. The balance search of `make lo-drive` finds that the worst mismatch sample keeps the row's limit only while each phase lies within 0.051 dB of the other three, bound by `lo_90` strong at +2 degrees on seed 29, since an imbalance of `lo_90` or `lo_270` lies in line with the phase error on `lo_180`. That is the LO balance that the block needs and that the datasheet will state (`doc/shmixer_lo_drive.md`). The third-order products rise by 3.08 and 3.17 dB per dB of input from -30 to -20 dBm, and the fundamentals by 0.98 and 0.94.
