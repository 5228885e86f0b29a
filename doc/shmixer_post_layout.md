<!-- written by python3 -m aalsize.mixer.postlayout table (make post-layout); do not edit -->

# Post-layout figures of shmixer

The sizing's benches at each CI corner's bias from `specs/shmixer.toml`, on the schematic and on the reduced own extracted netlist (`build/own/shmixer_reduced.spice`), as `make post-layout` ran them. Each cell gives the schematic's figure first.

| Corner | CG (dB) | Supply current (mA) | LO ratio, no phase error (dBc) | LO ratio, lo_180 at 2 deg (dBc) | f_LO at the IF (dBc) | 2f_LO at the IF (dBc) |
|---|---|---|---|---|---|---|
| tt | 8.78 / 7.26 | 1.999 / 1.768 | -139.0 / -62.8 | -33.68 / -34.01 | -144.7 / -44.4 | -149.1 / -38.8 |
| ss_hot_low | 4.42 / 2.63 | 1.580 / 1.434 | -132.8 / -63.4 | -33.16 / -33.16 | -144.8 / -42.8 | -136.5 / -38.9 |
| ss_cold_low | 11.01 / 9.72 | 1.993 / 1.721 | -119.5 / -60.6 | -33.80 / -34.74 | -138.7 / -46.1 | -137.9 / -40.5 |
| ff_cold_high | 10.75 / 9.32 | 1.886 / 1.586 | -149.8 / -58.9 | -34.90 / -34.71 | -172.1 / -45.3 | -177.8 / -39.3 |
| ff_hot_high | 5.51 / 3.61 | 1.724 / 1.560 | -122.6 / -63.5 | -33.04 / -32.81 | -136.1 / -42.6 | -146.6 / -37.9 |
