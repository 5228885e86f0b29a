# LO distortion of the quad

The LO quad M1 to M4 doubles the LO. Its differential current Ie1 - Ie2, from `e_p` into `e_n`, should carry 2f_LO only, but a phase error between the four LO phases lets some f_LO through. The project's row `lo_ratio_cs` bounds that residue at the RF common source with `lo_180` shifted by 2 degrees, and the planted fault moves the same phase by 5 degrees. This page sets the equations of the tuning-inductor paper (Analysis and Evaluation of Using a Tuning Inductance on the Performance of Gilbert Cell-Based CMOS Sub-Harmonic Mixer, section LO Distortion Improvement) beside a derivation of the project's own and a simulation of the quad. `aalsize/theory.py` holds the equations and the derivation, `aalsize/quad.py` the simulation.

## Equations as coded

Each LO gate is driven with a/2 cos(x + phase), where x = w_LO t. Eq. 1 of the paper gives the phases of `lo_0`, `lo_90`, `lo_180` and `lo_270` as 0, pi/2 + theta2, pi + theta1 and 3 pi/2 + theta1 + theta2. Each device follows the square law of Eq. 2, I = beta_n/2 (Delta V + v)^2 with Delta V = VGS - VTn. The constant beta_n/2 cancels in every ratio, so the code leaves it out.

| Name in `aalsize/theory.py` | Paper | Expression |
|---|---|---|
| `EQ3` | Eq. 3 | Ie1 - Ie2 = a^2/8 (1 + cos 2theta1)(cos 2x + cos(2x + 2theta2)) - a^2/8 sin 2theta1 (sin 2x + sin(2x + 2theta2)) + Delta V a (1 - cos theta1)(cos x + sin(x + theta2)) + Delta V a sin theta1 (sin x - cos(x + theta2)) |
| `EQ4` | Eq. 4 | 64 Delta V^2 (1 - cos theta1)(1 + sin theta2) / (a^2 (1 + cos 2theta1)(1 + cos 2theta2)) |
| `EQ5` | Eq. 5 | Eq. 4 with 16 in place of 64 |
| `EQ6` | Eq. 6 | FOM = 10 log10(10^(CG/20) 10^((IIP3 - 10)/20) / (10^(NF/10) P)), CG and NF in dB, IIP3 in dBm, P in W |

`lo_distortion(delta_v, a, theta1, theta2, tuned)` and `fom(cg_db, iip3_dbm, nf_db, power_w)` evaluate them. Both refuse a missing value, a value that is not a finite number, a power of zero or less, a negative noise figure, a non-positive Delta V or a, and a phase error of 90 degrees or more, where the 2f_LO term vanishes.

## Derivation

`differential_current(phases)` sums the four square-law currents with M1 and M2 on `e_p` and M3 and M4 on `e_n`. `harmonic(expression, order)` takes its cosine and sine coefficients at f_LO and 2f_LO by integrating over one LO period in sympy. With the phases of Eq. 1 the result equals Eq. 3 term for term, and the power at f_LO over the power at 2f_LO equals Eq. 4 exactly. Eq. 4 is therefore a ratio of powers, not of amplitudes.

Eq. 5 does not follow from any model. The paper divides Eq. 4 by 4 on the argument that the tank presents a different impedance at f_LO and at 2f_LO, and its own Fig. 6 shows 6 dB of improvement. The factor is the same for every Le, C_e and network Q, which no tank gives. The design review of the sizing step (finding 12) measured the tank's effect on a schematic probe instead, -33.5 dBc tuned against -32.9 dBc with Le shorted at tt, and the sizing holds the row without relying on Eq. 5.

The project's error is `lo_180` alone, shifted by delta. Eq. 1 cannot express it, because theta1 moves `lo_180` and `lo_270` together. The same derivation with the phases 0, pi/2, pi + delta and 3 pi/2 gives

    f_LO / 2f_LO = 128 Delta V^2 (1 - cos delta) / (a^2 (10 + 6 cos 2delta))

which for a small error is 4 (Delta V / a)^2 delta^2. Eq. 4 at theta1 = delta and theta2 = 0 gives 8 (Delta V / a)^2 delta^2, so the paper's definition of the error reads 3 dB worse than the project's for the same angle.

## Where the square law holds

Eq. 2 holds only while every device conducts through the whole cycle, that is while Delta V >= a/2. At that edge the single-phase ratio is delta^2, which is -29.1 dBc at 2 degrees, and it grows with Delta V. A quad that conducts throughout therefore cannot meet the row at -30 dBc. Below the edge each device is off for part of the cycle and rectifies the LO, which raises the 2f_LO term and lowers the ratio. `rectified_ratio(delta_v, a, errors)` computes that case numerically from the square law with cut-off, and equals the closed forms above the edge.

## Simulation

`make lo-study` runs the quad alone in ngspice at mos_tt and 27 C. Four sg13_lv_nmos of 10 um in 2 fingers have their drains on ideal 0.8 V sources and their gates on four ideal sources at 1.2 GHz with `lo_180` shifted by 1, 2 or 5 degrees. Ie1 - Ie2 is read by coherent FFT over the last two of four LO periods (`aalsize/measure/spectrum.py`). The Delta V of the prediction is the square-law overdrive that matches the device's own first and second derivatives of ID at its bias, taken from a DC sweep of one device.

| Point | Gate bias | a/2 | Delta V |
|---|---|---|---|
| All on, L 1 um | 0.8 V | 0.1 V | 0.702 V |
| 0 dBm drive, L 0.13 um | 0.45 V | 0.315 V | 0.090 V |

The first point keeps every device on and close to the square law and checks the derivation. The second uses the LO drive of the first sizing, 0.315 V peak on each gate for 0 dBm into a 50 ohm termination, on the shortest device near its threshold, where the devices switch off for part of the cycle.

| Point | Error | ngspice | Derivation | Square law with cut-off | Eq. 4 |
|---|---|---|---|---|---|
| All on, L 1 um | 1 degree | -18.24 dBc | -18.24 dBc | -18.24 dBc | -15.23 dBc |
| All on, L 1 um | 2 degrees | -12.21 dBc | -12.22 dBc | -12.22 dBc | -9.21 dBc |
| All on, L 1 um | 5 degrees | -4.24 dBc | -4.24 dBc | -4.24 dBc | -1.22 dBc |
| 0 dBm drive, L 0.13 um | 1 degree | -41.36 dBc | not valid | -40.85 dBc | not valid |
| 0 dBm drive, L 0.13 um | 2 degrees | -35.34 dBc | not valid | -34.82 dBc | not valid |
| 0 dBm drive, L 0.13 um | 5 degrees | -27.36 dBc | not valid | -26.85 dBc | not valid |

The figures come from `make lo-study` on this build. At the first point the simulation and the derivation agree within 0.01 dB, and Eq. 4 lies 3 dB above both, as the definitions predict. At the second point the square law with cut-off lies within 0.6 dB of the simulation. `tests/test_quad.py` holds the first point within 0.5 dB at each error and the second within 1.5 dB at 2 degrees.

![Ratio against phase error and against Delta V / a](lo_distortion.png)

## What it means for the row

The row judges the ratio at the RF common source, v(cs_p) - v(cs_n), which the tank and the RF pair shape further, so these figures of the bare quad are a guide and not the row's value. Three things carry over. The quad must switch, with Delta V below a/2 at the 0 dBm drive, because a quad that conducts throughout sits at -29.1 dBc or worse at 2 degrees. The lower the bias, the lower the ratio, so the quad's bias and overdrive are the sizing's main lever on this row. And at the second point the 5 degree fault lands at -27.4 dBc against a 2 degree figure of -35.3 dBc, so a design that holds the row with a few dB of margin at 2 degrees fails it at 5 degrees.
