# Sizing of shmixer

`aalsize size` (`make size`) computes every device of `shmixer` from the transistor tables (`doc/tables.md`) with the LO applied, and writes them to `build/sizes/shmixer.json`, named after the specification, from which the netlists, the layout and the own extraction are drawn. The record holds the digest of the specification's text, and every reader refuses a record of another specification or another version of it (`doc/shmixer.md`). The specification holds only the supply and temperature ranges, the LO and RF plans and the targets. The record also carries the bias of each CI corner, the predictions at tt, the figures of the sizing's own transients and those of the held-code transients at each process's window centre. `aalsize/mixer/size.py` holds the method, `aalsize/mixer/benches.py` the benches it runs on the schematic, `aalsize/mixer/window.py` the held-code window study and `aalsize/mixer/goals.py` the targets that the sizing and the study both judge against.

## Method

The sizing works at the five CI corners of the specification's ranges: tt at the typical supply and temperature, ss at the low supply hot and cold with worst-case passives, and ff at the high supply cold and hot with best-case passives. For the default specification these are the locked `[[corner]]` rows, which a test holds.

| Step | Choice | Rule |
|---|---|---|
| LO input | cap_cmim of ten times the gate net's capacitance, rppd from the gate net to `vb_lo` | the resistor gives the gate network a time constant of two LO periods, and the gate amplitude follows from the source, the coupling capacitor, the resistor and the gate net's capacitance |
| Quad | L 0.13 um, fingers of 2 um | gate biased 140 mV below its threshold at tt, width for a core current of 1.7 mA with the LO applied |
| RF pairs | L 0.13 um, fingers of 5 um | gm/ID of 22 at the mean current of each device at tt, `cs_p` at 0.30 V plus the spiral's DC drop |
| RF input | cap_cmim of four times the gate capacitance of the two devices on each input, rppd of 2 kohm to `vb_rf` | |
| Load | rppd of 8 kohm | |
| Bleeder | sg13_lv_pmos, L 1 um, fingers of 5 um | gm/ID of 8 at tt, widened until every corner needs a gate no lower than 0.15 V |
| IF level | 0.62 times the supply | the target of the common-mode servo |
| IF filter | cap_cmim across the IF outputs | differential pole at 120 MHz with the loads and the bench load |
| Le and C_e | among three inductor2 geometries near 5, 7.5 and 10 nH | C_e puts the gain peak of the loaded L-section at 2f_LO, and the geometry with the largest current gain that holds the modulation bound is taken, or else the one nearest to it |

The LO input is not matched to 50 ohm. With a 50 ohm termination the gate saw half the source's EMF, 0.32 V peak for 0 dBm, and no LO bias reached the gain target at 125 C (finding 17). The gate net now carries only the quad's gates, its wiring and the bias resistor, so the gate sees most of the EMF, and the quad is biased below its threshold. It then conducts for less than half of each LO period, and its current carries a larger 2f_LO share at a lower mean.

Each transistor is drawn with a whole number of fingers of one of the tables' finger widths and is looked up at that width, since the kit's PSP model gives a current density that rises by about a third from 2 um to 5 um fingers (`doc/tables.md`). The quad's mean current over an LO period comes from the table at each instant's gate voltage and drain voltage. A gate swung below the table's first point, 0 V, takes the current at that point, the off device's leakage. The drain voltage carries the 2f_LO swing that the tank builds at `e_p`, which is the impedance at `e_p` times the quad's 2f_LO current, so the prediction includes the quad's loss in triode at the LO peak. The L-section is solved in Python as a two-node network: the quad's drain capacitance, C_e and the wiring at `e_p`, the spiral model with its substrate branches, and at `cs_p` the two RF devices' source conductance and capacitance from an ngspice .op of one unit at its bias. Its gain peak sets C_e, and its current gain at 2f_LO sets the modulation into the RF pair.

Each corner's quad bias starts where the quad draws the design current of 1.7 mA with the LO applied, and the steering then moves it on the transients' figures. `vb_rf` holds `cs_p`, and the benches drive `vb_bleed` from an ideal common-mode servo that holds the IF level.

## LO input

The gate net's capacitance is the four gates of one LO device from the table at the tt bias, 17.8 fF, and 55 fF of wiring from the own extraction. The extracted gate nets carry 39 to 46 fF of wiring, of which 14 fF couple the gate tracks of the two antiphase devices and count twice. These are the figures of the sizes record that `make size` writes for the default specification.

| Figure at f_LO | Value |
|---|---|
| Gate net capacitance with its wiring | 72.8 fF |
| Coupling capacitor (`lo_coupling`, 21.98 um square) | 728 fF |
| Bias resistor (`lo_bias`, w 0.5 um, l 3.78 um) | 2080 ohm |
| Time constant of the gate network | 1.67 ns, two LO periods |
| Share of the source's EMF on the gate, with the wiring | 0.888 |
| LO amplitude on the gate, with the wiring | 0.562 V peak |
| LO amplitude on the gate of the schematic, which has no wiring | 0.601 V peak |
| Input impedance of each LO input | 902 - j1213 ohm |

The sizing checks the amplitude against its own conversion transient at tt, where half the peak-to-peak voltage of `g_lo_0` over the window is 0.599 V, 0.4 percent below the schematic's prediction. A difference above 5 percent is printed as a miss, and `test_gate_amplitude_against_the_transient` holds the same band. The time constant is the settling of the gate network alone. The settling of `vb_lo` after a code step also depends on the output of the bias cell, which is not built yet.

## Steering and reports

Unless `--no-steer` is given, the sizing runs at every CI corner a conversion transient and an LO-distortion transient with `lo_180` shifted by 2 degrees, both on the schematic with the bench conventions of the plan. After each round a corner's quad bias moves by 20 mV. It is lowered when the LO ratio lies above its target of -33 dBc (the limit of -30 dBc less the specification's margin) or the core current above its target. It is raised when the gain lies below its target of 4 dB (the limit of 3 dB plus the margin), or else when the modulation lies above its bound, but only while the LO ratio stays 1 dB below its target, since the ratio worsens as the bias rises. Three such rounds are allowed. After the steering the sizing runs the ratio at 5 degrees at every corner, the ratio with Le shorted at tt and ss_hot_low, an .ac at tt with the quad biased at its LO-on mean current and the LO off, and the held-code transients of the window study (section Held-code window). The summary says "not run" where a run was not made, as in the Le-shorted column at the other three corners.

Every transient starts its Fourier window after a settling time. The window is a whole multiple of the grid period of the tones that the bench drives, the reciprocal of the greatest common divisor of their frequencies, so that it holds a whole number of periods of every tone. The conversion and LO-distortion transients also settle for a whole number of grid periods, each the shortest such multiple that lasts at least the time below. A plan whose conversion grid is longer than four IF periods is refused with its period.

| Transient | Tones | Shortest settling | Shortest window | Default plan | f_LO 1.235 GHz, f_RF 2.48 GHz |
|---|---|---|---|---|---|
| Conversion | f_LO, f_RF, f_IF | 100 ns | 100 ns | 100 ns and 100 ns on a 100 ns grid | 200 ns and 200 ns on a 200 ns grid |
| LO distortion | f_LO | 40 ns | 20 ns | 48 and 24 LO periods | 50 and 25 LO periods |
| Two-tone | f_LO and both tones of `plan.twotone_hz` | 100 ns, not whole | one grid period | 100 ns and 2 us on a 2 us grid | 100 ns and 2 us on a 2 us grid |

The two-tone transient (`benches.twotone`) drives each tone of `plan.twotone_hz` at the available power `plan.twotone_dbm` from the one RF source and balun of the conversion transient. A two-tone plan whose grid period is longer than four periods of its tone spacing is refused. IIP3 is read from the larger of the two third-order products against the smaller of the two fundamentals (`aalsize/measure/twotone.py`). The sizing does not run this transient yet, so it prints `iip3_dbm` as not judged.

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

### Targets

The first three rules are targets of the specification, and a miss of any target stops the flow. The others are the sizing's own rules, whose misses are printed and do not stop it. At its end the sizing prints every target of the specification with its limit less or plus its margin, its prediction at tt where the table model gives one, its worst figure over the steered CI corners and its worst over the held-code extremes, each with the corner it comes from, and a verdict.

| Target | Predicted | Simulated |
|---|---|---|
| `cg_db` | conversion gain on the schematic at tt | conversion transient |
| `idd_ma` | core current on the schematic at tt, against the core's 3.2 mA | conversion transient |
| `lo_ratio_dbc` | none | LO-distortion transient with `lo_180` at 2 degrees |
| `flo_if_dbc`, `f2lo_if_dbc` | none | conversion transient |
| `iip3_dbm` | not judged, since the sizing has no two-tone transient | |
| `area_um2` | not judged, since the area is the layout's, which `make check-layout` and signoff measure | |

Where the transients ran they judge a target, and its prediction is printed beside them. With `--no-steer` only the predictions are judged, and the targets without one are printed as not judged for that reason. A target missed by any of its figures is named on the standard error with its figure and corner. The record is still written, with the misses listed under `missed`, and `aalsize size` ends with status 1. Every reader of sizes refuses such a record, so `make` stops before the netlists, and again on the next run. A specification asking 30 dB of gain ends with "conversion gain (cg_db) 10.36 dB predicted at tt against 31 dB" (`test_a_target_the_sizing_cannot_reach_stops_it_and_is_named`).

## Chosen sizes

These are the sizes that `make size` wrote for the default specification on this build. Each transistor entry is one of the four units of its device, and the bleeder entry is the PMOS of one IF node, which the layout repeats in instances of 16 fingers.

| Entry | Device | Size |
|---|---|---|
| quad | sg13_lv_nmos | w 4 um, l 0.13 um, 2 fingers |
| rf | sg13_lv_nmos | w 80 um, l 0.13 um, 16 fingers |
| bleeder | sg13_lv_pmos | w 400 um, l 1 um, 80 fingers |
| load | rppd | w 1 um, l 30.68 um |
| lo_bias | rppd | w 0.5 um, l 3.78 um |
| rf_bias | rppd | w 0.5 um, l 3.62 um |
| tank_cap (C_e) | cap_cmim | 22.7 um square |
| if_cap | cap_cmim | 22.25 um square |
| lo_coupling | cap_cmim | 21.98 um square |
| rf_coupling | cap_cmim | 44.63 um square |
| le | inductor2 | w 3.9 um, s 2.1 um, d 70.4 um, 6 turns, 5.0 nH |

The quad, the bleeders, the load and the IF level were sized again for the full swing and came out as before, since each follows from the design current of 1.7 mA, which did not change. The RF pair grew from 75 um in 15 fingers to 80 um in 16 when the tables gained temperatures and their logarithmic blend (finding 32). Its unit width at gm/ID 22 moved from 76.57 to 77.75 um and crossed the rounding point between 75 and 80 um, and C_e and the RF coupling capacitor followed its gate capacitance. The full swing moved the quad's bias instead, from 0.43 to 0.71 V over the corners with the 50 ohm termination to 0.29 to 0.35 V. The LO coupling capacitor shrank from 59.42 um to 21.98 um square, and the 50 ohm terminations of w 10 um gave way to bias resistors of 2.08 kohm. The layout of this record is 0.137 mm2 against 0.144 mm2 with the 50 ohm terminations (`doc/shmixer.md`).

Of the three spiral candidates, only the one near 5 nH keeps the current gain of the loaded L-section near 1.44 at 2f_LO. The 7.5 nH spiral, with C_e of 18.88 um, reaches 1.93, and the 10 nH spiral is refused, since its swing at `e_p` would take the quad's drain below the table's floor of 0.04 V. The table model puts the modulation of every candidate above its bound, so the sizing takes the one nearest to it.

| Corner | vb_lo (V) | vb_rf (V) | IF target (V) | vb_lo for the .ac (V) |
|---|---|---|---|---|
| tt | 0.3355 | 0.7479 | 0.744 | 0.644 |
| ss_hot_low | 0.314 | 0.7424 | 0.6696 | 0.6602 |
| ss_cold_low | 0.3535 | 0.853 | 0.6696 | 0.7255 |
| ff_cold_high | 0.3023 | 0.7328 | 0.8184 | 0.6172 |
| ff_hot_high | 0.2903 | 0.61 | 0.8184 | 0.5408 |

The steering left every corner at the bias that draws the design current in the table model, since no corner missed the gain, ratio or current target, and at each corner above the modulation bound the ratio lay within 1 dB of its target.

## Predictions against ngspice

The predictions are made at tt at the sizing's bias before steering, once for the schematic and once for the layout, whose prediction adds the wiring that the own extraction found on `e_p`, `cs_p` and the LO gate nets. `tests/test_sizing.py` runs the conversion transient and the .ac on the schematic at the same bias and holds each figure to its band, and runs the .ac on the own extracted netlist. The extracted column comes from one conversion transient, two LO-ratio transients and the .ac on the own extracted netlist of this build, run outside CI with the sizing's benches at tt's bias. That conversion transient took 7 minutes of wall time on one core.

| Figure | Predicted, schematic | ngspice, schematic | Predicted, layout | ngspice, extracted | Band |
|---|---|---|---|---|---|
| Conversion gain | 10.36 dB | 9.54 dB | 10.12 dB | 7.38 dB | 2 dB |
| Supply current | 1.973 mA | 2.055 mA | 1.687 mA | 1.699 mA | 15 percent |
| Gain peak of the loaded L-section | 2.417 GHz | 2.40 GHz | 2.400 GHz | 2.39 GHz | 5 percent |
| LO amplitude on the gate | 0.601 V | 0.599 V | 0.562 V | not probed | 5 percent |
| 2f_LO modulation into the RF pair | 1.58 | 0.91 | 1.58 | 0.94 | 0.15 |

The current, the resonance and the gate amplitude keep their bands on both netlists. The current of the layout's prediction falls with the gate amplitude, since the gate net's wiring takes 6 percent of the swing, and the extracted netlist draws what that prediction says to within 1 percent. The .ac on the extracted netlist peaks at 2.39 GHz with a current gain of 1.37 against the schematic's 1.42 at 2.40 GHz, and draws 1.68 mA against 1.73 mA with the LO off.

Two figures miss their band. The gain on the extracted netlist lies 2.74 dB below the layout's prediction, against 0.82 dB on the schematic. The 2.16 dB lost between the schematic and the extracted netlist are not in the prediction, which carries only the wiring capacitance at `e_p`, `cs_p` and the LO gates and moves the gain by 0.24 dB. On the earlier layout with the RF pair of 75 um, which lost 2.08 dB the same way, dividing every wire resistor of the extracted netlist by 1000 raised the gain from 7.31 to 8.51 dB, so the wire resistance cost 1.20 dB and the wiring's capacitance the other 0.88 dB. That division was not repeated on this layout. The tank's current gain, 1.37 against 1.42, accounts for 0.31 dB of the whole. The own extraction of the earlier layout put 143 fF of wiring on `cs_p` against the 97 fF the sizing assumes, and 100 fF on each RF gate net, which the prediction leaves out. The test of the extracted gain is not in CI, and this miss is named in `doc/design_review.rst`. The modulation of the table model stays near 1.6 at every bias, since its linear L-section does not see the RF pair cut off once the tail's 2f_LO amplitude passes its mean. The transient compresses it to 0.91. `test_conversion_modulation_against_the_prediction` stands as a listed miss (xfail), and the steering acts on the simulated modulation.

The LO ratio at tt with `lo_180` at 2 degrees is -33.7 dBc on the schematic and -33.5 dBc on the extracted netlist, and with no phase error -50.6 and -42.4 dBc. The f_LO and 2f_LO residues at the IF, below -136 dBc on the schematic, are -42.5 and -35.1 dBc on the extracted netlist, whose layout is not perfectly symmetric. With the 50 ohm termination the extracted netlist gave -24.6 and -28.8 dBc. Why the layout's unequal couplings (finding 25) now cost so much less was not examined, and the balanced routing of the LO stays the subject of its own issue.

## Corner figures

The figures come from the sizing's own transients in `make size` on this build, at each corner's bias. The ratio columns are the f_LO to 2f_LO ratio in v(cs_p) - v(cs_n) with `lo_180` shifted, RF off.

| Corner | CG (dB) | IDD (mA) | Modulation | Ratio 2 deg (dBc) | Ratio 5 deg (dBc) | Le shorted, 2 deg (dBc) | vb_bleed (V) |
|---|---|---|---|---|---|---|---|
| tt | 9.54 | 2.06 | 0.91 | -33.7 | -26.3 | -32.9 | 0.609 |
| ss_hot_low | 5.97 | 1.56 | 0.98 | -33.3 | -26.5 | -31.7 | 0.505 |
| ss_cold_low | 10.49 | 1.62 | 0.90 | -33.3 | -26.4 | not run | 0.462 |
| ff_cold_high | 11.17 | 2.11 | 0.85 | -35.0 | -27.1 | not run | 0.773 |
| ff_hot_high | 7.85 | 2.21 | 0.94 | -33.8 | -26.0 | not run | 0.800 |

| Corner | min v(e_p) (V) | min v(cs_p) (V) | IF DC (V) | RF VDS - VDSAT (mV) | Bleeder VDS - VDSAT (mV) | Quad loss at the LO peak |
|---|---|---|---|---|---|---|
| tt | 0.212 | 0.270 | 0.744 | 161 | 195 | 23 percent |
| ss_hot_low | 0.242 | 0.282 | 0.670 | 111 | 138 | 17 percent |
| ss_cold_low | 0.239 | 0.282 | 0.670 | 119 | 193 | 14 percent |
| ff_cold_high | 0.215 | 0.270 | 0.818 | 223 | 266 | 23 percent |
| ff_hot_high | 0.202 | 0.264 | 0.818 | 231 | 201 | 31 percent |

The gain reaches its target of 4 dB at every corner, from 5.97 dB at ss_hot_low to 11.17 dB at ff_cold_high, against 2.45 and 2.70 dB at the hot corners with the 50 ohm termination. The LO ratio at 2 degrees meets its target of -33 dBc at every corner, and the core draws 1.56 to 2.21 mA, inside its 3.2 mA. The RF pair and the bleeders stay in saturation, and the quad loses at most 31 percent of its current at the LO peak, inside its bound of 35 percent. The servo needs `vb_bleed` from 0.46 V to 0.80 V over the corners, the range the common-mode loop must cover. At 5 degrees the ratio lies between -26.0 and -27.1 dBc at every corner, so the planted 5 degree fault still fails the row everywhere. The tank improves the ratio by 0.9 dB at tt and 1.6 dB at ss_hot_low against the Le-shorted variant.

The modulation bound of 0.9 is missed at three corners, tt, ss_hot_low and ff_hot_high, by 0.009, 0.080 and 0.039, and each of them prints that miss. ss_cold_low lies at 0.897, just inside the bound. Below its threshold the quad's current is close to half-wave pulses, whose 2f_LO share is near its mean, and the tank's current gain of 1.2 to 1.7 raises it further. Raising the bias lowers the modulation only slowly while the ratio worsens. In the window study's sweep of this core at ss_hot_low the modulation lies at or below 0.9 only up to a `vb_lo` of 0.10 V, where the gain is -3.8 dB, and stays between 0.92 and 1.02 from 0.12 to 0.46 V, while the ratio passes -33 dBc above 0.33 V. No bias there holds both the bound and the ratio target. A sizing run with the earlier RF pair of 75 um and a fourth spiral candidate of 3.5 nH, which the sizing then chose, put ss_hot_low at 0.90 but tt and ss_cold_low at 0.95, and cost 0.7 dB of gain at tt and 1.2 dB at ss_hot_low. The bound stood for the ratio, which compresses once the tail current reverses, and the ratio meets its target at every corner with the modulation above 0.9. The bound stays the sizing's rule, and these corners stand as misses of it.

## Held-code window

A part is calibrated once, at 27 C and 1.2 V, and then holds its code at every temperature and supply of its process (finding 21). `make window` (`aalsize window`) finds for each process the window of `vb_lo` at 27 C inside which a held code meets every target at the four extremes of that process's supply and temperature, and chooses the temperature coefficient that the bias cell must give `vb_lo`. It runs outside CI. Its result is committed as `doc/shmixer_window.toml`, with the sweeps behind it in `doc/shmixer_window.json`, and both carry the digest of the sizes they belong to. `make size` reads the result and runs the held-code transients at each window's centre. A result of other sizes or of another specification is refused, no held-code transient runs, and `test_the_held_code_holds_every_target_at_each_window_centre` fails.

### Method

Each process runs with its passives, tt with typical, ss with worst-case and ff with best-case resistors and capacitors, at its four extremes of -40 and 125 C and 1.08 and 1.32 V. So ss also runs at 1.32 V and ff at 1.08 V. A code that gives `vb_lo` = v at 27 C gives v + k (T - 27 C) at temperature T, where k is the coefficient. For each extreme the study runs the sizing's conversion and LO-ratio transients on a 20 mV grid of `vb_lo` wide enough for every coefficient tried, and at 27 C and 1.2 V the conversion transient on a 20 mV grid from 0.08 to 0.46 V. For each coefficient and each 27 C value on a 1 mV grid, the figures at each extreme are read linearly between the two simulated points around the held value, and the value passes when every target holds at all four extremes. The window is the widest run of passing values. A run that reaches either end of the sweep is refused, since its edge there would be the sweep's and not the design's. At every extreme `vb_rf` comes from the RF pair's table at the design current, as a replica would set it, and `vb_bleed` from the ideal servo.

| Target at each extreme | Limit |
|---|---|
| Conversion gain | at least 4 dB |
| Core current | at most 3.2 mA |
| LO ratio at 2 degrees | at most -33 dBc |
| f_LO and 2f_LO at the IF, each | at most -33 dBc |

The coefficient is the one whose narrowest window is widest, with the sum of the widths breaking a tie.

### Windows

`make window` on this build gave the windows below. Both edges of every window are set at the hot corner at 1.08 V, the lower by the gain and the upper by the LO ratio.

| Coefficient (mV/K) | tt | ss | ff |
|---|---|---|---|
| 0 | 0.190 to 0.299 V (109 mV) | 0.235 to 0.327 V (92 mV) | 0.132 to 0.266 V (134 mV) |
| -0.3 | 0.219 to 0.326 V (107 mV) | 0.265 to 0.344 V (79 mV) | 0.161 to 0.295 V (134 mV) |
| -0.6 | 0.249 to 0.306 V (57 mV) | 0.294 to 0.324 V (30 mV) | 0.190 to 0.279 V (89 mV) |

The study chose 0 mV/K, whose narrowest window, that of ss, is 92 mV wide against 79 mV at -0.3 mV/K. With the full LO swing the core's current at a fixed `vb_lo` changes little with temperature, so `vb_lo` itself should not move with it. The bias cell's generator must therefore hold `vb_lo` constant over temperature, unlike a diode replica on a constant-gm current, which moves by about -0.8 mV/K.

A production test at 27 C and 1.2 V sees the supply current and the IF amplitude of the test tone. Inside each window at 0 mV/K they lie as below, from the study's conversion transients at 27 C. The core current is that of the core alone, without the bias cell.

| Process | Window at 27 C (V) | Centre (V) | DAC code at the centre | Core current at the edges (mA) | IF amplitude at the edges (mV) |
|---|---|---|---|---|---|
| tt | 0.190 to 0.299 | 0.2445 | 8 | 0.946 to 1.749 | 40.3 to 56.9 |
| ss | 0.235 to 0.327 | 0.2810 | 13 | 0.894 to 1.535 | 41.6 to 57.5 |
| ff | 0.132 to 0.266 | 0.1990 | 2 | 0.931 to 1.944 | 39.5 to 58.4 |

The three processes' current windows overlap, from 0.95 to 1.54 mA, while their `vb_lo` windows are offset by about 40 mV from one another, so for these three processes a calibration that aims the 27 C core current between 0.95 and 1.54 mA lands inside the window without knowing the process. The sf and fs processes were not studied.

### DAC range

The DAC adds uniform steps of `vb_lo` (finding 22). The study takes the smallest step whose 16 codes reach every window's centre with two codes to spare at each end of the range, for the processes between and beyond the CI corners, and put at least two codes inside every window, each a quarter step from its edges.

| Figure | Value |
|---|---|
| Code 0 | 0.1837 V |
| Step | 7.5 mV |
| Code 15 | 0.2963 V |
| Codes inside the tt window | 2 to 15 |
| Codes inside the ss window | 8 to 15 |
| Codes inside the ff window | 0 to 10 |

The code nearest each centre is 8 at tt (0.2437 V), 13 at ss (0.2812 V) and 2 at ff (0.1987 V). At about 7.4 mA/V of core current against `vb_lo` a step moves the current by about 56 uA, 3 to 6 percent of it, against the trim_dac_step row's 0.5 percent.

### Held-code transients in CI

`make size` runs the conversion and LO-ratio transients at each window's centre, held at the four extremes of its process, and judges them against the targets of the study. `test_the_held_code_holds_every_target_at_each_window_centre` fails on any miss. With the coefficient of 0 mV/K `vb_lo` is the centre itself at every extreme. These are the figures of `make size` in the CI run of this build.

| Process | Extreme | CG (dB) | Core current (mA) | Ratio 2 deg (dBc) | Modulation |
|---|---|---|---|---|---|
| tt | tt_cold_low | 8.11 | 1.138 | -35.8 | 0.94 |
| tt | tt_cold_high | 9.10 | 1.138 | -36.1 | 0.94 |
| tt | tt_hot_low | 5.42 | 1.491 | -34.1 | 0.98 |
| tt | tt_hot_high | 6.67 | 1.491 | -35.0 | 0.98 |
| ss | ss_cold_low | 8.56 | 1.051 | -35.3 | 0.96 |
| ss | ss_cold_high | 9.47 | 1.051 | -36.0 | 0.96 |
| ss | ss_hot_low | 5.32 | 1.341 | -33.9 | 0.99 |
| ss | ss_hot_high | 6.52 | 1.341 | -35.0 | 0.99 |
| ff | ff_cold_low | 8.26 | 1.209 | -36.5 | 0.90 |
| ff | ff_cold_high | 9.25 | 1.209 | -36.5 | 0.90 |
| ff | ff_hot_low | 5.68 | 1.569 | -34.6 | 0.96 |
| ff | ff_hot_high | 6.91 | 1.569 | -35.2 | 0.96 |

Every target holds at every extreme, with at least 1.32 dB of gain and 0.85 dB of ratio to spare against the targets. The f_LO and 2f_LO residues at the IF lie below -130 dBc on the schematic, which has no mismatch. The modulation lies above its bound of 0.9 at every extreme, as at three of the CI corners.
