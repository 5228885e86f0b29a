<!-- written by aalsize lo-drive (make lo-drive) from specs/shmixer.toml; do not edit -->
# LO drive tolerance of shmixer

Each figure comes from the sizing's benches on the schematic at the held code, with the EMF of all four LO sources scaled for a change of their available power.

| Corner | vb_lo (V) | LO power (dB) | CG (dB) | LO ratio at 2 deg (dBc) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | 0.2120 | -1 | 7.69 | -34.29 | -3.49 |
| tt | 0.2120 | +0 | 8.66 | -33.95 | -1.60 |
| tt | 0.2120 | +1 | 9.28 | -33.47 | 0.39 |
| tt_hot_low | 0.2120 | -1 | 3.07 | -33.32 | -3.43 |
| tt_hot_low | 0.2120 | +0 | 4.09 | -33.25 | -2.25 |
| tt_hot_low | 0.2120 | +1 | 4.82 | -33.02 | -1.00 |

| lo_180 below the other phases (dB) | LO ratio at tt with no phase error (dBc) |
|---|---|
| 0.2 | -36.05 |
| 0.5 | -27.98 |

The balance search takes the worst of the sizing's mismatch samples at each sign of the 2 degree error on lo_180, at tt with the held tt code. For each phase alone, weaker and then stronger than the other three, it bisects the imbalance between none and 2 dB in 9 steps, to 0.0039 dB, for the largest at which the LO ratio still meets the row's limit of -30 dBc. The ratio with no imbalance is the sizing's own.

| Error on lo_180 (deg) | Worst seed | LO ratio with no imbalance (dBc) |
|---|---|---|
| +2 | 29 | -31.12 |
| -2 | 25 | -31.50 |

| Error on lo_180 (deg) | Phase | Level | Largest imbalance (dB) | LO ratio there (dBc) | Least imbalance that misses (dB) | LO ratio there (dBc) |
|---|---|---|---|---|---|---|
| +2 | lo_0 | weak | 0.109 | -30.01 | 0.113 | -29.96 |
| +2 | lo_0 | strong | 0.348 | -30.01 | 0.352 | -29.97 |
| +2 | lo_90 | weak | 0.711 | -30.05 | 0.715 | -29.97 |
| +2 | lo_90 | strong | 0.051 | -30.03 | 0.055 | -29.95 |
| +2 | lo_180 | weak | 0.348 | -30.01 | 0.352 | -29.96 |
| +2 | lo_180 | strong | 0.105 | -30.01 | 0.109 | -29.96 |
| +2 | lo_270 | weak | 0.051 | -30.00 | 0.055 | -29.92 |
| +2 | lo_270 | strong | 0.742 | -30.03 | 0.746 | -29.95 |
| -2 | lo_0 | weak | 0.426 | -30.02 | 0.430 | -29.96 |
| -2 | lo_0 | strong | 0.105 | -30.05 | 0.109 | -29.99 |
| -2 | lo_90 | weak | 0.066 | -30.08 | 0.070 | -30.00 |
| -2 | lo_90 | strong | 0.684 | -30.02 | 0.688 | -29.95 |
| -2 | lo_180 | weak | 0.109 | -30.03 | 0.113 | -29.97 |
| -2 | lo_180 | strong | 0.430 | -30.05 | 0.434 | -30.00 |
| -2 | lo_270 | weak | 0.660 | -30.08 | 0.664 | -30.00 |
| -2 | lo_270 | strong | 0.070 | -30.05 | 0.074 | -29.98 |

The LO balance that the block needs is 0.051 dB, the least of these. No phase may lie further than that from the other three. It binds with lo_90 strong at +2 degrees on the sample of seed 29.

| Tones at tt (dBm each) | Fundamental (dBV) | Third-order product (dBV) | IIP3 (dBm) |
|---|---|---|---|
| -30 | -25.34 | -82.64 | -1.35 |
| -25 | -20.42 | -67.22 | -1.60 |
| -20 | -15.70 | -51.39 | -2.16 |

| Step (dBm) | Fundamental slope (dB/dB) | Product slope (dB/dB) |
|---|---|---|
| -30 to -25 | 0.984 | 3.082 |
| -25 to -20 | 0.943 | 3.167 |

At 1 dB below the nominal LO power the weakest held extreme, tt_hot_low, gives 3.07 dB, which keeps the aim of 3 dB.
