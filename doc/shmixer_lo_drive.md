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
