# CI stages and budget

`.ci/run` installs what it uses, builds every table, size, netlist, layout and extraction from source, runs the layout-geometry check, the extraction symmetry check and the comparison of the reduced post-layout netlist with the full extraction, runs the unit tests and then `signoff run signoff/mixer.toml`, and prints `signoff/pending`. It prints the seconds spent before each stage. The whole run must end within 80 minutes on a 2-core machine, against CI's limit of 120 minutes.

The studies that choose the design run outside CI and commit their results with the digest of the sizes they belong to. They are `make area` (the quad's gate area over mismatch), `make window` (the held-code windows and the DAC range), `make lo-drive` (the LO drive tolerance) and `make coupling` (the bounds of the extraction symmetry check). CI confirms their choices with a fixed set of runs in the sizing stage and the tests.

## Stages

The measured column comes from `.ci/run` on a clean clone of main at 068bd21 pinned to 2 cores. The whole run took 1931 s.

| Stage | Budget on 2 cores | Measured on 2 cores |
|---|---|---|
| Install | 5 min | 6 s |
| Transistor tables | 2 min | 47 s |
| Sizing of the default specification | 25 min | 1354 s |
| Netlists, layout and extraction | 2 min | 17 s |
| Layout-geometry and extraction symmetry checks | 1 min | 1 s |
| Reduced netlist against the full extraction | 6 min | 232 s |
| Unit tests | 6 min | 244 s |
| Sign-off (DRC, LVS, pex and the planted fault) | 8 min | 30 s |

The sizing stage holds the steering transients at the five CI corners, the held-code transients at the twelve process extremes, the 30 mismatch samples at the held tt code and the two-tone transient at each CI corner. The reduction stage runs the conversion transient, the LO-ratio transient at 2 degrees and the tank's .ac at tt on the full and on the reduced extracted netlist, and the LO-ratio transient on the schematic for its cost.

## Cost of the post-layout netlist

The cost of a netlist is the wall time of one core per simulated microsecond of the LO-ratio transient at tt with `lo_180` at 2 degrees, 120 ns simulated, as the reduction stage of the run above printed it. The transients of the extracted views solve with KLU and those of the schematic with ngspice's default solver.

| Netlist | Cost (s per simulated us) |
|---|---|
| Schematic | 71 |
| Full own extraction | 1078 |
| Reduced own extraction | 87 |

The goal for the reduced netlist is 150 s per simulated microsecond (design review, finding 26).

## Budget of the post-layout benches

The conv, twotone and trim benches that signoff will run on the reduced extracted netlist are not built yet. Their budget follows from the simulated time of each run in the plan and the measured cost of the reduced netlist, on 2 cores.

| Runs | Simulated time | At 87 s per us on 2 cores |
|---|---|---|
| conv at the five CI corners, 0.45 us each | 2.25 us | 1.6 min |
| twotone at the five CI corners, 2.2 us each | 11 us | 8.0 min |
| trim at the five CI corners, 0.2 us each | 1 us | 0.7 min |
| conv at 30 mismatch samples | 13.5 us | 9.8 min |
| trim's DAC rows at 30 mismatch samples | 6 us | 4.3 min |
| Faults: three conv faults and the shorted cap bit at the five CI corners | 7.75 us | 5.6 min |
| All | 41.5 us | 30 min |

The minutes assume two runs at a time, one on each core, and decks that cost what the sizing's benches cost on the same netlist. With the stages above, a run with these benches would take about 62 minutes on 2 cores, which fits the 80 minutes with about 18 to spare, so `budget:ci` does not stand in `signoff/pending`.
