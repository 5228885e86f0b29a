# Sizing of shmixer

`aalsize size` (`make size`) computes every device of `shmixer` from the transistor tables (`doc/tables.md`) with the LO applied, and writes them to `build/sizes/shmixer.json`, named after the specification, from which the netlists, the layout and the own extraction are drawn. The record holds the digest of the specification's text, and every reader refuses a record of another specification or another version of it (`doc/shmixer.md`). The specification holds only the supply and temperature ranges, the LO and RF plans and the targets. The record also carries the bias of each CI corner, the predictions at tt and the figures of the sizing's own transients. `aalsize/mixer/size.py` holds the method and `aalsize/mixer/benches.py` the benches it runs on the schematic.

## Method

The sizing works at the five CI corners of the specification's ranges: tt at the typical supply and temperature, ss at the low supply hot and cold with worst-case passives, and ff at the high supply cold and hot with best-case passives. For the default specification these are the locked `[[corner]]` rows, which a test holds.

| Step | Choice | Rule |
|---|---|---|
| Quad | L 0.13 um, fingers of 2 um | gate biased 60 mV above its threshold at tt, width for a core current of 1.7 mA with the LO applied |
| LO input | cap_cmim of 25 ohm at f_LO, rppd of 50 ohm to `vb_lo` | the gate amplitude follows from the source, the coupling capacitor, the termination and the gate capacitance |
| RF pairs | L 0.13 um, fingers of 5 um | gm/ID of 22 at the mean current of each device at tt, `cs_p` at 0.30 V plus the spiral's DC drop |
| RF input | cap_cmim of four times the gate capacitance of the two devices on each input, rppd of 2 kohm to `vb_rf` | |
| Load | rppd of 8 kohm | |
| Bleeder | sg13_lv_pmos, L 1 um, fingers of 5 um | gm/ID of 8 at tt, widened until every corner needs a gate no lower than 0.15 V |
| IF level | 0.62 times the supply | the target of the common-mode servo |
| IF filter | cap_cmim across the IF outputs | differential pole at 120 MHz with the loads and the bench load |
| Le and C_e | among three inductor2 geometries near 5, 7.5 and 10 nH | C_e puts the gain peak of the loaded L-section at 2f_LO, and the geometry with the largest current gain that holds the modulation bound is taken, or else the one nearest to it |

Each transistor is drawn with a whole number of fingers of one of the tables' finger widths and is looked up at that width, since the kit's PSP model gives a current density that rises by about a third from 2 um to 5 um fingers (`doc/tables.md`). The quad's mean current over an LO period comes from the table at each instant's gate voltage and drain voltage. The drain voltage carries the 2f_LO swing that the tank builds at `e_p`, which is the impedance at `e_p` times the quad's 2f_LO current, so the prediction includes the quad's loss in triode at the LO peak. The L-section is solved in Python as a two-node network: the quad's drain capacitance, C_e and the wiring at `e_p`, the spiral model with its substrate branches, and at `cs_p` the two RF devices' source conductance and capacitance from an ngspice .op of one unit at its bias. Its gain peak sets C_e, and its current gain at 2f_LO sets the modulation into the RF pair.

Each corner's quad bias is then set for a 2f_LO modulation of 0.8 into the RF common source, but never below the bias that draws the design current. That bias is what the DAC will hold in the next build step. `vb_rf` holds `cs_p`, and the benches drive `vb_bleed` from an ideal common-mode servo that holds the IF level.

## Steering and reports

Unless `--no-steer` is given, the sizing runs at every CI corner a conversion transient and an LO-distortion transient with `lo_180` shifted by 2 degrees, both on the schematic with the bench conventions of the plan. A corner whose simulated modulation exceeds the bound of 0.9 has its quad bias raised by 20 mV, and a corner whose LO ratio lies above the target of -33 dBc (the limit of -30 dBc less the specification's margin) has it lowered by 20 mV while its modulation stays 0.05 below the bound and its current 10 percent above the design current. Three such rounds are allowed. After the steering the sizing runs the ratio at 5 degrees at every corner, the ratio with Le shorted at tt and ss_hot_low, and an .ac at tt with the quad biased at its LO-on mean current and the LO off. The summary says "not run" where a run was not made, as in the Le-shorted column at the other three corners.

Every transient starts its Fourier window after a settling time, and both are whole multiples of the grid period of the tones that the bench drives, the reciprocal of the greatest common divisor of their frequencies, so that the window holds a whole number of periods of every tone. Each is the shortest such multiple that lasts at least the time below. A plan whose conversion grid is longer than four IF periods is refused with its period.

| Transient | Tones | Shortest settling | Shortest window | Default plan | f_LO 1.235 GHz, f_RF 2.48 GHz |
|---|---|---|---|---|---|
| Conversion | f_LO, f_RF, f_IF | 100 ns | 100 ns | 100 ns and 100 ns on a 100 ns grid | 200 ns and 200 ns on a 200 ns grid |
| LO distortion | f_LO | 40 ns | 20 ns | 48 and 24 LO periods | 50 and 25 LO periods |

| Rule | Bound |
|---|---|
| 2f_LO amplitude of the current through Le into the RF pair, over its mean | at most 0.9 |
| VDS less VDSAT of the RF pair and of the bleeders, lowest over the window | at least 0 |
| Quad's current at the LO peak against its current at a VDS of 0.5 V, from the table | loss of at most 35 percent |
| LO ratio at 2 degrees | at most -33 dBc |
| Core current with the LO applied | at most 3.6 mA, the target of the supply-current row |

A corner that breaks a rule is printed with the rule as a miss.

## Chosen sizes

These are the sizes that `make size` wrote for the default specification on this build. Each transistor entry is one of the four units of its device, and the bleeder entry is the PMOS of one IF node, which the layout repeats in instances of 16 fingers.

| Entry | Device | Size |
|---|---|---|
| quad | sg13_lv_nmos | w 4 um, l 0.13 um, 2 fingers |
| rf | sg13_lv_nmos | w 75 um, l 0.13 um, 15 fingers |
| bleeder | sg13_lv_pmos | w 400 um, l 1 um, 80 fingers |
| load | rppd | w 1 um, l 30.68 um |
| lo_termination | rppd | w 10 um, l 1.65 um |
| rf_bias | rppd | w 0.5 um, l 3.62 um |
| tank_cap (C_e) | cap_cmim | 22.61 um square |
| if_cap | cap_cmim | 22.25 um square |
| lo_coupling | cap_cmim | 59.42 um square |
| rf_coupling | cap_cmim | 43.18 um square |
| le | inductor2 | w 3.9 um, s 2.1 um, d 70.4 um, 6 turns, 5.0 nH |

Of the three spiral candidates, only the one near 5 nH keeps the current gain of the loaded L-section near 1.44 at 2f_LO. The 7.5 and 10 nH spirals, with C_e of 18.9 and 15.9 um, reach 1.93 and 2.47, which at the quad's modulation would reverse the current into the RF pair.

| Corner | vb_lo (V) | vb_rf (V) | IF target (V) | vb_lo for the .ac (V) |
|---|---|---|---|---|
| tt | 0.5748 | 0.7636 | 0.744 | 0.6798 |
| ss_hot_low | 0.5527 | 0.7433 | 0.6696 | 0.6597 |
| ss_cold_low | 0.7126 | 0.8762 | 0.6696 | 0.7867 |
| ff_cold_high | 0.5979 | 0.7577 | 0.8184 | 0.6759 |
| ff_hot_high | 0.4302 | 0.6118 | 0.8184 | 0.5402 |

The vb_lo column is the steered bias. At tt the steering left the sizing's bias unchanged, and the predictions below were made at it.

## Predictions against ngspice

The predictions are made at tt at the sizing's bias before steering. `tests/test_sizing.py` runs the conversion transient and the .ac on the schematic at the same bias, and the figures below come from the same two runs, made on this build.

| Figure | Predicted | ngspice on the schematic | Band of the test |
|---|---|---|---|
| Conversion gain | 5.65 dB | 6.17 dB | 2 dB |
| Supply current | 2.32 mA | 2.33 mA | 15 percent |
| Gain peak of the loaded L-section | 2.407 GHz without wiring | 2.39 GHz | 5 percent |
| 2f_LO modulation into the RF pair | 0.79 | 0.88 | none, the steering acts on the simulated value |

The finger-width axis of the tables is what brought the current prediction in. Before it, the tables stood at 5 um fingers while the quad was drawn with fingers of 1.97 um, and the prediction was 2.42 mA against 2.13 mA simulated, 13.7 percent high. With the quad drawn and looked up at 2 um fingers it is 2.32 mA against 2.33 mA, 0.4 percent low.

With the layout's wiring the model puts the peak at 2.400 GHz. The .ac on the own extracted netlist, at the same bias, peaks at 2.33 GHz (2.9 percent low) with a current gain of 1.54 against the schematic's 1.62, and draws 2.27 mA against 2.35 mA. The test holds the peak within 5 percent of the prediction, and the current and the gain within 5 and 10 percent of the schematic's, since the first layout's wire resistance in the vss return, the cs tracks and the tank capacitors' return had moved the extracted peak to 2.03 GHz, its gain to 1.06 and its current to 1.49 mA.

## Corner figures

The figures come from the sizing's own transients in `make size` on this build, at each corner's steered bias. The ratio columns are the f_LO to 2f_LO ratio in v(cs_p) - v(cs_n) with `lo_180` shifted, RF off.

| Corner | CG (dB) | IDD (mA) | Modulation | Ratio 2 deg (dBc) | Ratio 5 deg (dBc) | Le shorted, 2 deg (dBc) | vb_bleed (V) |
|---|---|---|---|---|---|---|---|
| tt | 6.17 | 2.33 | 0.88 | -32.3 | -24.4 | -30.9 | 0.591 |
| ss_hot_low | 2.45 | 1.79 | 0.71 | -31.9 | -24.0 | -30.5 | 0.484 |
| ss_cold_low | 8.14 | 3.34 | 0.90 | -31.6 | -23.7 | not run | 0.370 |
| ff_cold_high | 7.64 | 3.05 | 0.89 | -32.0 | -24.0 | not run | 0.724 |
| ff_hot_high | 2.70 | 1.60 | 0.70 | -32.0 | -24.1 | not run | 0.850 |

| Corner | min v(e_p) (V) | min v(cs_p) (V) | IF DC (V) | RF VDS - VDSAT (mV) | Bleeder VDS - VDSAT (mV) | Quad loss at the LO peak |
|---|---|---|---|---|---|---|
| tt | 0.223 | 0.281 | 0.744 | 231 | 197 | 20 percent |
| ss_hot_low | 0.245 | 0.282 | 0.670 | 161 | 135 | 17 percent |
| ss_cold_low | 0.184 | 0.276 | 0.670 | 186 | 144 | 27 percent |
| ff_cold_high | 0.198 | 0.279 | 0.818 | 319 | 250 | 27 percent |
| ff_hot_high | 0.256 | 0.288 | 0.818 | 291 | 244 | 17 percent |

The modulation stays below its bound of 0.9 and the RF pair and the bleeders stay in saturation at every corner. The quad loses at most 27 percent of its current at the LO peak, inside its bound of 35 percent. The servo needs vb_bleed from 0.37 V to 0.85 V over the corners, which is the range the common-mode loop must cover.

The LO ratio at 2 degrees lies between -31.6 and -32.3 dBc. That passes the row's limit of -30 dBc at every corner, but misses the sizing's target of -33 dBc, and each corner prints that miss. The steering cannot lower the quad's bias further without breaking the modulation bound at the cold corners or the current floor at the hot ones. At 5 degrees the ratio lies between -23.7 and -24.4 dBc at every corner, so the planted 5 degree fault fails the row everywhere.

The tank improves the ratio by 1.4 dB at tt and at ss_hot_low against the Le-shorted variant. That is the tank's measured effect, far from the factor of 4 (6 dB) of Eq. 5 of the paper (`doc/lo_distortion.md`).

The conversion gain at the two hot corners, 2.45 dB at ss_hot_low and 2.70 dB at ff_hot_high, lies below the row's 3 dB. An .ac at each corner's bias on this build shows why.

| Corner | Peak of the L-section (GHz) | Current gain at the peak | At 2f_LO |
|---|---|---|---|
| tt | 2.39 | 1.62 | 1.62 |
| ss_hot_low | 2.16 | 1.18 | 1.16 |
| ss_cold_low | 2.31 | 1.90 | 1.88 |
| ff_cold_high | 2.56 | 2.01 | 1.96 |
| ff_hot_high | 2.50 | 1.24 | 1.24 |

At 125 C the spiral's resistance is 35 percent higher and the quad, held at the current floor, feeds an RF pair of lower transconductance, so the tank is damped to a current gain near 1.2. The peak also moves by 3 to 10 percent, which the cap bank of the next build step can retune, but retuning alone does not restore the damped gain. A current floor that rises with absolute temperature, as a constant-gm reference would set it, was tried in a sizing run of the build before the tables' finger-width axis. It raised the hot corners' current to 2.06 mA at ss_hot_low and 1.90 mA at ff_hot_high, but their gain only to 2.32 and 2.82 dB, since the modulation fell to 0.68, so the floor stays at the design current. The conversion row stays open in `signoff/pending` until its bench, with the bank and the calibration, exists, and the hot corners are the first place where that step must find margin, through more current at 125 C within the 3.6 mA target or a spiral of higher Q.
