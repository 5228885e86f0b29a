# Sizing of shmixer

`aalsize size` (`make size`) computes every device of `shmixer` from the transistor tables (`doc/tables.md`) with the LO applied, and writes them to `build/sizes/shmixer.json`, from which the netlists, the layout and the own extraction are drawn. The specification holds only the supply and temperature ranges, the LO and RF plans and the targets. The record also carries the bias of each CI corner, the predictions at tt and the figures of the sizing's own transients. `aalsize/mixer/size.py` holds the method and `aalsize/mixer/benches.py` the benches it runs on the schematic.

## Method

The sizing works at the five CI corners of the specification's ranges: tt at the typical supply and temperature, ss at the low supply hot and cold with worst-case passives, and ff at the high supply cold and hot with best-case passives. For the default specification these are the locked `[[corner]]` rows, which a test holds.

| Step | Choice | Rule |
|---|---|---|
| Quad | L 0.13 um, fingers of about 2.5 um | gate biased 60 mV above its threshold at tt, width for a core current of 1.7 mA with the LO applied |
| LO input | cap_cmim of 25 ohm at f_LO, rppd of 50 ohm to `vb_lo` | the gate amplitude follows from the source, the coupling capacitor, the termination and the gate capacitance |
| RF pairs | L 0.13 um, fingers of about 5 um | gm/ID of 22 at the mean current of each device at tt, `cs_p` at 0.30 V plus the spiral's DC drop |
| RF input | cap_cmim of four times the gate capacitance of the two devices on each input, rppd of 2 kohm to `vb_rf` | |
| Load | rppd of 8 kohm | |
| Bleeder | sg13_lv_pmos, L 1 um | gm/ID of 8 at tt, widened until every corner needs a gate no lower than 0.15 V |
| IF level | 0.62 times the supply | the target of the common-mode servo |
| IF filter | cap_cmim across the IF outputs | differential pole at 120 MHz with the loads and the bench load |
| Le and C_e | among three inductor2 geometries near 5, 7.5 and 10 nH | C_e puts the gain peak of the loaded L-section at 2f_LO, and the geometry with the largest current gain that holds the modulation bound is taken, or else the one nearest to it |

The quad's mean current over an LO period comes from the table at each instant's gate voltage and drain voltage. The drain voltage carries the 2f_LO swing that the tank builds at `e_p`, which is the impedance at `e_p` times the quad's 2f_LO current, so the prediction includes the quad's loss in triode at the LO peak. The L-section is solved in Python as a two-node network: the quad's drain capacitance, C_e and the wiring at `e_p`, the spiral model with its substrate branches, and at `cs_p` the two RF devices' source conductance and capacitance from an ngspice .op of one unit at its bias. Its gain peak sets C_e, and its current gain at 2f_LO sets the modulation into the RF pair.

Each corner's quad bias is then set for a 2f_LO modulation of 0.8 into the RF common source, but never below the bias that draws the design current. That bias is what the DAC will hold in the next build step. `vb_rf` holds `cs_p`, and the benches drive `vb_bleed` from an ideal common-mode servo that holds the IF level.

## Steering and reports

Unless `--no-steer` is given, the sizing runs at every CI corner a conversion transient and an LO-distortion transient with `lo_180` shifted by 2 degrees, both on the schematic with the bench conventions of the plan. A corner whose simulated modulation exceeds the bound of 0.9 has its quad bias raised by 20 mV, and a corner whose LO ratio lies above the target of -33 dBc (the limit of -30 dBc less the specification's margin) has it lowered by 20 mV while its modulation stays 0.05 below the bound and its current 10 percent above the design current. Three such rounds are allowed. After the steering the sizing runs the ratio at 5 degrees at every corner, the ratio with Le shorted at tt and ss_hot_low, and an .ac at tt with the quad biased at its LO-on mean current and the LO off.

| Rule | Bound |
|---|---|
| 2f_LO amplitude of the current through Le into the RF pair, over its mean | at most 0.9 |
| VDS less VDSAT of the RF pair and of the bleeders, lowest over the window | at least 0 |
| Quad's current at the LO peak against its current at a VDS of 0.5 V, from the table | loss of at most 35 percent |
| LO ratio at 2 degrees | at most -33 dBc |
| Core current with the LO applied | at most 3.6 mA, the target of the supply-current row |

A corner that breaks a rule is printed with the rule as a miss.
