# CI stages and budget

`.ci/run` installs what it uses, builds every table, size, netlist, layout and extraction from source, runs the layout-geometry check, the extraction symmetry check and the comparison of the reduced post-layout netlist with the full extraction, runs the unit tests and then `signoff run signoff/mixer.toml`, and prints `signoff/pending`. It prints the seconds spent before each stage, and at its end the minutes of the whole run against the specification's limit of 60 minutes. The plan holds that limit on a 2-core machine.

The studies that choose the design run outside CI and commit their results with the digests of the specification and the sizes they belong to. They are `make area` (the quad's gate area over mismatch), `make window` (the held-code windows and the DAC range), `make coupling` (the bounds of the extraction symmetry check) and `make lo-drive` (the LO drive tolerance and balance). `make` runs the first three itself when a specification lacks them (section Retarget). CI confirms their choices with a fixed set of runs in the sizing stage and the tests.

## Stages

The measured column comes from `.ci/run` on a clean clone of main at d3b37f1, pinned to 2 cores with an empty HOME and alone on the machine. The whole run took 3722 s, 62.0 minutes, over the limit. The budget is that of the plan for the run with signoff's benches, which are not built yet.

| Stage | Budget on 2 cores | Measured on 2 cores |
|---|---|---|
| Install | 2 min | 11 s |
| Transistor tables | 1 min | 93 s |
| Sizing of the default specification | 4 min | 2518 s |
| Netlists, layout, extraction, layout and extraction checks | 1 min | 36 s |
| Reduced netlist against the full extraction | 4 min | 488 s |
| Unit tests | 5 min | 501 s |
| Lock, DRC, LVS, pex and the planted fault | 1 min | 75 s |
| Signoff's benches | 36 min | not built |
| Spare | 6 min | |

The sizing stage holds the steering transients at the five CI corners, the held-code transients at the twelve process extremes, the mismatch transients at the held tt code (the conversion transient and the LO-ratio transient at +2, -2 and 0 degrees for each of 30 seeds) and the two-tone transient at each CI corner. Those runs confirm rows that signoff's benches will judge on the extracted netlist, so they leave CI in the same change that adds the benches, and the stage then keeps only the prediction test at tt within its budget of 4 minutes. Until then the sizing stage runs far over its line, and the whole run lies near the limit or over it, so `budget:ci` stands in `signoff/pending` with the figure. The reduction stage runs the conversion transient, the LO-ratio transient at 2 degrees and the tank's .ac at tt on the full and on the reduced extracted netlist, and the LO-ratio transient on the schematic for its cost.

Runs that share the machine slow every stage. A clean clone at cfb4241, with scratch simulations on the other six cores for about 15 minutes of its sizing and reduction stages, took 3813 s with the sizing stage at 2613 s. An earlier clean clone at 38d624b, pinned to 2 cores while two other studies ran on other cores, took 3748 s with the sizing stage at 2581 s, and a clean clone at 068bd21, alone on the machine, took 1931 s with the sizing stage at 1354 s. The run above spent 1.86 times as long in its sizing stage alone on the same machine, and its schematic cost below was 1.55 times that of 068bd21, so the machine ran the same decks more slowly on that day.

## Cost of the post-layout netlist

The cost of a netlist is the wall time of one core per simulated microsecond of the LO-ratio transient at tt with `lo_180` at 2 degrees, 120 ns simulated, as the reduction stage of the run above printed it. The transients of the extracted views solve with KLU and those of the schematic with ngspice's default solver.

| Netlist | Cost (s per simulated us) |
|---|---|
| Schematic | 110 |
| Full own extraction | 2461 |
| Reduced own extraction | 175 |

The goal for the reduced netlist is 150 s per simulated microsecond (design review, finding 26). The netlists of the earlier layout cost 71, 1078 and 87 s at 068bd21. Besides the slower day, the reduced netlist of this layout shorts wire resistors below 0.5 ohm instead of 1 ohm, which costs about 15 percent (`doc/shmixer.md`, section Post-layout netlist).

## Budget of the post-layout benches

The conv, twotone and trim benches that signoff will run on the reduced extracted netlist are not built yet. One conv run is about 0.54 us simulated (three calibration probes, the conversion transient and one LO-distortion transient with a phase step), a twotone run 2.28 us and a trim run 0.2 us.

| Runs | Simulated time |
|---|---|
| conv at the five CI corners and 30 mismatch samples | 18.9 us |
| twotone at the five CI corners | 11.4 us |
| trim at the five CI corners and 30 mismatch samples | 7 us |
| Faults: three conv faults at the five CI corners and the shorted cap bit on trim | 9.1 us |
| All | 46.4 us |

At 87 s per simulated microsecond, two runs at a time, these come to about 34 minutes on 2 cores, and at this run's 175 s to about 68 minutes, against their budget of 36 minutes. The benches' issue closes that gap by the transient step and reltol, chosen by a convergence study, and rebuilds this table from measured single-core times.

## Retarget

`make SPEC=specs/shmixer_1250.toml` retargets the block to f_LO 1.25 GHz and RF 2.51 GHz with no committed closures. make ran the area study, the sizing without transients, the window study on its devices, the sizing, the netlists, layout and extraction, the coupling study and the checks, and reached `SIGNOFF OPEN` with DRC, LVS, pex and faults passed. Its lock check did not apply, since that work tree had no copy of the locked files beside it. Its closures are committed as `doc/shmixer_1250_area.toml`, `doc/shmixer_1250_window.toml` and `doc/shmixer_1250_coupling.toml`, with their `.json` results where the study writes one. No test reads them.

The run was made in two parts, because the first, pinned to 2 cores that another 2-worker study shared, would not have ended within the session. The area study ran there from 08:03 to 10:06, 122 minutes, which is an upper figure for 2 cores of its own. make was then stopped during the window study and started again on 6 cores, where it took up the committed area record and ran the rest in 55.6 minutes of wall time and 18163 s of CPU time.

| Step | Wall time | Cores |
|---|---|---|
| Area study | 122 min | 2, shared with another study |
| Window study | 34.1 min | 6 |
| Sizing with its transients | 17.4 min | 6 |
| Netlists, layout, extraction and layout check | 0.6 min | 6 |
| Coupling study | 2.4 min | 6 |
| Extraction check and signoff | 1.1 min | 6 |

On 2 cores of its own the second part would take about 151 minutes, its CPU time over two cores, so the whole retarget takes about 4.5 hours on 2 cores. The coupling record was written again afterwards on main with the IF residue probes, which the run's checkout did not yet have, and the retarget's extraction passes it with a largest share of 0.29.
