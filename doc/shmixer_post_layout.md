<!-- written by python3 -m aalsize.mixer.postlayout table (make post-layout); do not edit -->

# Post-layout figures of shmixer

The sizing's benches at each CI corner's bias from `specs/shmixer.toml`, on the schematic and on the reduced own extracted netlist (`build/own/shmixer_reduced.spice`), as `make post-layout` ran them. Each cell gives the schematic's figure first.

| Corner | CG (dB) | Supply current (mA) | LO ratio, no phase error (dBc) | LO ratio, lo_180 at 2 deg (dBc) | f_LO at the IF (dBc) | 2f_LO at the IF (dBc) |
|---|---|---|---|---|---|---|
| tt | 8.78 / 6.72 | 1.999 / 1.748 | -139.0 / -64.6 | -33.68 / -33.88 | -144.7 / -46.4 | -149.1 / -38.2 |
| ss_hot_low | 4.42 / 2.09 | 1.580 / 1.423 | -132.8 / -64.8 | -33.16 / -32.99 | -144.8 / -45.3 | -136.5 / -38.5 |
| ss_cold_low | 11.01 / 9.20 | 1.993 / 1.705 | -119.5 / -62.5 | -33.80 / -34.63 | -138.7 / -47.9 | -137.9 / -40.0 |
| ff_cold_high | 10.75 / 8.87 | 1.886 / 1.574 | -149.8 / -59.9 | -34.90 / -34.70 | -172.1 / -47.1 | -177.8 / -38.9 |
| ff_hot_high | 5.51 / 3.10 | 1.724 / 1.546 | -122.6 / -64.5 | -33.04 / -32.68 | -136.1 / -44.9 | -146.6 / -37.6 |
