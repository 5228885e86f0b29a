# CI stages and budget

`.ci/run` installs what it uses, builds every table, size, netlist, layout and extraction from source, runs the unit tests and then `signoff run signoff/mixer.toml`, and prints `signoff/pending`. It prints the seconds spent before each stage. The whole run must end within 80 minutes on a 2-core machine, against CI's limit of 120 minutes.

The studies that choose the design run outside CI and commit their results with the digest of the sizes they belong to. They are `make area` (the quad's gate area over mismatch), `make window` (the held-code windows and the DAC range) and `make lo-drive` (the LO drive tolerance). CI confirms their choices with a fixed set of runs in the sizing stage.

## Stages

The measured column comes from `.ci/run` on a clean clone of main pinned to 2 cores, with a second such run on two other cores of the same machine. The whole run took 1670 s.

| Stage | Budget on 2 cores | Measured on 2 cores |
|---|---|---|
| Install | 5 min | 6 s |
| Transistor tables | 2 min | 43 s |
| Sizing of the default specification | 25 min | 1381 s |
| Netlists, layout and extraction | 2 min | 17 s |
| Layout-geometry check | 1 min | below 1 s |
| Unit tests | 6 min | 193 s |
| Sign-off (DRC, LVS, pex and the planted fault) | 8 min | 30 s |

The sizing stage holds the steering transients at the five CI corners, the held-code transients at the twelve process extremes, the 30 mismatch samples at the held tt code and the two-tone transient at each CI corner. The conv, twotone and trim benches that signoff will run on the extracted netlist are not built yet, and their budget is set when they are.
