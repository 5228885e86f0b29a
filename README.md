# aalsize

aalsize turns a block specification into sized, simulated, laid-out and signed-off RF cells on the IHP SG13G2 process. The first block is `shmixer`, the stacked double-balanced sub-harmonic Gilbert mixer with tuning inductors, for a 2.41 GHz RF input, a 1.2 GHz LO and a 10 MHz IF. Its specification is `specs/shmixer.toml`, which is also the embedded default. `specs/shmixer_narrow.toml` retargets it to 0 to 85 C at 1.14 to 1.26 V.

## Set-up and use

Two commands do all the set-up on a machine that has the tools listed below.

| Command | What it does |
|---|---|
| `make` | Builds the transistor tables, sizes the mixer, writes the netlists and the spiral model, draws the layouts, extracts them, runs the layout-geometry check and the extraction symmetry check and runs `signoff run signoff/mixer.toml` on the default specification |
| `make test` | Runs the unit tests with pytest |

Both first install the Python package and its dependencies with `python3 -m pip install -e ".[test]"` (`make setup`). `make SPEC=path/to/spec.toml` runs the same job on another specification, and a following `make` goes back to the default. The sizing and the extraction check read three committed study records of the specification, the area, window and coupling records in `doc/`, each carrying the digest of the specification's text. Where one is missing, belongs to another specification or another version of its text, or was made from other devices than the sizes built, `make` runs that study first and prints a line that names it and says why. The three studies run for hours (`doc/ci.md`, section Retarget). `make SIZE_OPTIONS=--no-steer` sizes without the sizing's transients, which is quicker and leaves the corner figures out of the record. A specification with an unknown section or key, a value of the wrong kind, a supply, frequency or resistance that is not above zero, a range that does not run from min through typ to max, an IF other than f_RF less twice f_LO, or an RF drive not below the LO drive is refused before anything is written, with an error that names the key. The same holds for a key or section given twice, an empty file, a target whose limit stands on the wrong side (a max for the gain or IIP3, a min for the others), and a supply-current row whose limit less its margin leaves the core no current once the share kept for the bias cell is taken. A sizing that misses a target of the specification writes its record, names the miss and ends with a non-zero status, and nothing is drawn from that record (`doc/sizing.md`, section Targets).

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the specification's rows. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| ngspice 45 | Simulation, with the kit's OSDI models (`PDK=ihp-sg13g2`) |
| KLayout 0.30 | Layout with the kit's SG13_dev PCells, run as `klayout -zz` |
| `klayout` from PyPI | GDS reading in plain Python (`aalsize/extract.py` and the tests), installed by `make setup`. The layout scripts run inside the KLayout application, whose own Python and `klayout.db` are separate from this package |
| Magic and Netgen | Used by `signoff` for extraction and LVS |
| IHP SG13G2 PDK | Under `$PDK_ROOT/ihp-sg13g2` |

## Build steps

| Target | Output |
|---|---|
| `make tables` | `build/tables/`, the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every cornerMOSlv corner, and their plots in `doc/` (`doc/tables.md`) |
| `make size` | `build/sizes/shmixer.json`, named after the specification, with every device size, each CI corner's bias, the predictions at tt, the figures of the sizing's own transients, those of the held-code transients at each window's centre, the 30 mismatch samples at the held tt code and IIP3 at each CI corner (`doc/sizing.md`) and the digest of the specification's text. The netlists, the layout and the extraction read it and refuse a record of another specification |
| `make netlist` | `build/netlist/shmixer_core.spice` and `build/netlist/shmixer.spice` from `templates/` and the sizes |
| `make model` | `build/models/inductor2.spice`, the lumped spiral model given to signoff through `spice.include` |
| `make layout` | `build/gds/shmixer_core.gds` and `build/gds/shmixer.gds` from `aalsize/layout/` and the sizes |
| `make check-layout` | Runs the own layout-geometry check (`aalsize/layout/check.py`) on `build/gds/shmixer.gds`: the guard ring, the quad's common centroid, the pitch of the quad and the RF pairs, and the spirals mirrored about the core's axis |
| `make extract` | `build/extracted/shmixer_core.spice` from `signoff extract`, then `build/own/shmixer.spice`, the extracted netlist of the top cell with both spirals, and `build/own/shmixer_reduced.spice`, the same netlist reduced for the post-layout benches |
| `make check-extraction` | Runs the own symmetry check (`aalsize/mixer/coupling.py`) on `build/own/shmixer.spice`: the coupling from each LO phase to each victim net and the load of each LO net, held pair by pair to the bounds in `doc/shmixer_coupling.toml`, which must carry the digest of the sizes in use |
| `make check-reduction` | Runs the conversion and LO-ratio transients and the tank's .ac at tt on the full and the reduced extracted netlist, holds each figure of the reduced one to its band, and prints the single-core seconds per simulated microsecond of the schematic and of both netlists (`doc/shmixer.md`, section Post-layout netlist) |
| `make coupling` | Probes the LO ratio's sensitivity to each coupling, and the IF residues' sensitivity to each coupling into the IF nodes, on the schematic at tt, outside CI, and writes the committed bounds of the symmetry check, `doc/shmixer_coupling.toml`, with the digests of the specification and of the sizes it probed. `make` runs it before the extraction check when the specification lacks its bounds |
| `make post-layout` | Runs the conversion and LO-ratio transients at each CI corner on the schematic and on the reduced extracted netlist, outside CI, and writes the committed page `doc/shmixer_post_layout.md` |
| `make tables-slice` | `tests/cases/sg13_lv_nmos_tt_slice.csv`, the slice of the tt nmos table that the tests read |
| `make window` | Runs the held-code window study outside CI. It sweeps `vb_lo` at 27 C and 1.2 V for tt, ss and ff, runs the conversion and LO-ratio transients at each process's supply and temperature extremes with the code held, chooses the temperature coefficient of `vb_lo` and the DAC range, and writes `doc/shmixer_window.toml` and `doc/shmixer_window.json`. Both are committed, and `make size` runs the held-code transients at each window's centre from them (`doc/sizing.md`). It runs on the sizing without transients, `build/sizes/unsteered/shmixer.json`, whose devices are those of `make size`. `make` runs it before the sizing when the specification lacks its windows |
| `make area` | Runs the quad's gate area study outside CI. It sizes three candidate gate lengths and overdrives, runs the LO ratio of each over 30 mismatch samples at three biases, takes the smallest gate area whose worst sample keeps the limit with 1 dB to spare, and writes `doc/shmixer_area.toml` and `doc/shmixer_area.json`, both committed. The sizing's quad length and overdrive are its choice. `make` runs it before the sizing when the specification lacks its choice |
| `make lo-drive` | Runs the gain, the LO ratio and IIP3 at 1 dB below and above the nominal LO power at tt and at the weakest held extreme, and the LO ratio with one phase weak, outside CI, and writes the committed page `doc/shmixer_lo_drive.md` |
| `make lo-study` | Runs the LO quad alone in ngspice against the LO-distortion derivation, prints the table of `doc/lo_distortion.md` and writes its plot |
| `make benchmark-tables` | Prints the wall time of `make tables` and of 10,000 table lookups |

## Open items

What is not met or not built yet stands in `signoff/pending`, one row each, and CI prints it after sign-off. No release is cut while that list holds a row.

## Repository

| Path | Contents |
|---|---|
| `aalsize/` | The Python package |
| `templates/` | Jinja2 templates of cells and models, and of the sizing's benches in `templates/benches/` |
| `specs/` | Block specifications |
| `signoff/` | Sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest, the scripts that its tests run inside KLayout, and `tests/cases/` for own inputs |
| `doc/` | The block description (`doc/shmixer.md`), the spiral model (`doc/spiral.md`), the transistor tables (`doc/tables.md`), the sizing (`doc/sizing.md`), the LO-distortion study (`doc/lo_distortion.md`), the design-review table and reports |
| `build/` | Everything built, never committed |
