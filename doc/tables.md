# Transistor tables

The sizing reads the kit's low-voltage devices, sg13_lv_nmos and sg13_lv_pmos, from tables rather than from hand formulas. `aalsize/tables.py` simulates each device once per cornerMOSlv corner (tt, ss, ff, sf, fs) and writes one table per device and corner. `make tables` writes them to `build/tables/` and the plots of this page to `doc/`.

## Simulation

Each corner is one ngspice run with one model load. The deck, from `templates/tables.spice.j2`, holds one instance per finger width and channel length, all on the same gate, drain and body nodes, with the source on ground. Inside that session a nested DC sweep of VGS and VDS runs for every pair of temperature and VSB, stepped with `option temp` and `alter`. Each sweep is written to its own raw file and read back with spicelib. The ten runs (five corners, two devices) go to a pool of worker processes, one per core, each in its own folder under `build/tables/run/` and each ngspice run on one thread.

| Axis | Values |
|---|---|
| Finger width | 2 and 5 um, 2 fingers per instance |
| L | 0.13, 0.25, 0.5 and 1 um |
| Temperature | -40, -20, 0, 27, 55, 85 and 125 C |
| VSB | 0, 0.2, 0.4 and 0.6 V |
| VDS | 0.04 to 1.32 V in 40 mV steps |
| VGS | 0 to 1.325 V in 25 mV steps |

The temperatures hold the edges of the default specification (-40 and 125 C) and of the narrow one (0 and 85 C), 27 C, and -20 and 55 C between them, so that no two neighbours lie more than 40 C apart. The pmos is swept with the same magnitudes and opposite signs, and its table holds magnitudes. Every instance is drawn with 2 fingers, so it is 4 um or 10 um wide, and every figure of a row is divided by the width of that row's instance.

The deck sets reltol to 0.2. Every node is held by a source, so the second Newton pass of each point already evaluates the devices at their exact bias, and the default reltol of 1e-3 only adds a third pass at the same bias. Against the default, the tt tables of both devices change in 15 of 3.8 million values, each by one count in the sixth digit, and the Newton passes fall by 30 percent.

### Finger width

The kit's PSP model depends strongly on the finger width. At VGS 0.45 V and VDS 0.6 V (tt, 27 C, L 0.13 um) a single finger of sg13_lv_nmos gives the current densities below, which an ngspice .op of one finger of each width reproduces.

| Finger width (um) | ID/W (uA/um) |
|---|---|
| 1 | 2.3 |
| 2 | 2.8 |
| 5 | 3.8 |
| 10 | 4.9 |
| 20 | 6.2 |

A table of one width would therefore misjudge a device of other fingers by tens of percent. The sizing draws the mixer's quad with fingers of 2 um and its RF pairs and bleeders with fingers of 5 um, and looks each device up at its own finger width, so both devices carry the finger widths 2 and 5 um as the first axis of the grid. A lookup at any other width fails.

### Lengths

The tables hold the four lengths that something reads. The sizing reads 0.13 um for the RF pair, 0.5 um for the quad and 1 um for the pmos, the quad area study reads 0.13, 0.25 and 0.5 um, the plots read 0.13, 0.25, 0.5 and 1 um, and the tests read 0.13 and 0.5 um. Other lengths are left out, since each length costs one instance per finger width in every run and the build must stay within its time (see Performance). A cell that needs another length or finger width adds it to the axis.

## Table contents

Each table is a CSV file whose first line names its generator, device, corner and the number of fingers per instance. Its columns are the grid (`finger_um`, `l_um`, `temp_c`, `vsb`, `vds`, `vgs`) and the operating-point values of the PSP model as ngspice reports them, written with 6 significant digits.

| Column | Meaning |
|---|---|
| finger_um | width of one finger in um |
| ids, gm, gds | drain current, transconductance and output conductance |
| cgg, cgs, cgd | intrinsic gate capacitances |
| cgsol, cgdol | gate-source and gate-drain overlap capacitances |
| cjd | drain junction capacitance |
| vth, vdss | threshold voltage and saturation voltage |

PSP reports its gate capacitances without the overlap terms. At L = 0.13 um and gm/ID = 10 the overlaps are about three quarters of the gate capacitance, so the tables take the total, cgg + cgsol + cgdol, for fT. Without them fT read 3.4 times too high against the current-gain simulation below.

In the derived figures W is the width of the row's instance, finger_um times the number of fingers.

| Derived figure | Definition |
|---|---|
| gm/ID | gm / ids |
| ID/W | ids / W, in A/um |
| gm/gds | gm / gds |
| fT | gm / (2 pi (cgg + cgsol + cgdol)) |
| Cgg/W, Cgs/W, Cgd/W, Cjd/W | (cgg + cgsol + cgdol) / W, (cgs + cgsol) / W, (cgd + cgdol) / W, cjd / W |

## Lookups

`tables.load(device, corner)` returns a `Table`. Its lookups take the finger width and L, which must each be a table value, and the temperature, VDS and VSB, which are blended between grid points as the next section describes. The finger width is a keyword argument without a default, so every call names it. Each lookup returns a `Point` with VGS, gm/ID, ID/W, fT, gm/gds, VTH, VDSAT and the capacitances per width.

| Call | Answers at |
|---|---|
| `at_gmid(gmid, temp, length, vds, vsb=0, *, finger)` | a given gm/ID |
| `at_vgs(vgs, temp, length, vds, vsb=0, *, finger)` | a given VGS |
| `at_id_w(id_w, temp, length, vds, vsb=0, *, finger)` | a given current density |
| `curves(temp, length, vds, vsb=0, *, finger)` | every figure against the VGS axis |

gm/ID peaks in weak inversion and falls again at the lowest gate voltages, where leakage takes over the drain current. `at_gmid` therefore answers on the branch above the peak. Any value outside the table raises `TableError`, whether a finger width or length that is not on the grid, a temperature or bias beyond its edge, or a gm/ID or current density that the curve does not reach. A finger width is matched exactly like the length, and the error names the width asked and the widths the table holds. Nothing is extrapolated.

### Blending between grid points

Below threshold the drain current grows by about e for every n kT/q of gate voltage and falls steeply with cold, so a straight blend of the current between grid points overstates it. On the earlier grid of -40, 27 and 125 C a straight blend in temperature overstated ID/W by tens of percent at two points below threshold at ss (Design review of the architecture, section Review of the full-swing landing, finding 32), whose figures are under Verification. The lookups therefore blend the drain current, gm and gds per width in their logarithm, and VTH, VDSAT and the capacitances as they are.

| Axis | Blend |
|---|---|
| Temperature, VSB, VDS | cubic between the two neighbouring grid points, with the slope at each of them taken from the parabola through it and its own neighbours |
| VGS | straight for VTH, VDSAT and the capacitances, geometric for the current, gm and gds |

The cubic is exact for a parabola on the uneven temperature axis, and on an axis of two points it reduces to a straight blend. Along VGS the blend stays geometric so that the lookups can invert it in closed form. The current density and gm/ID each change by a constant factor per step of the fraction, and `at_id_w` and `at_gmid` solve for the fraction from that factor, so `at_vgs` at the VGS they return gives back the same point. gm/ID, fT and gm/gds are not blended themselves but derived from the blended gm, ID, gds and gate capacitance, so the three lookups answer on the same curves.

## Plots

Each plot shows gm/ID against ID/W and fT against gm/ID at 27 C, |VDS| = 0.6 V, VSB = 0 and 5 um fingers for four lengths, the nmos above and the pmos below, on the branch that `at_gmid` uses.

| Corner | Plot |
|---|---|
| tt | ![tt](tables_tt.png) |
| ss | ![ss](tables_ss.png) |
| ff | ![ff](tables_ff.png) |
| sf | ![sf](tables_sf.png) |
| fs | ![fs](tables_fs.png) |

## Verification

`tests/test_tables.py` runs on a slice of the tt nmos table and on the tables that `make tables` builds. The slice, committed as `tests/cases/sg13_lv_nmos_tt_slice.csv` and cut by `make tables-slice`, holds both finger widths, 27 C, L of 0.13 and 0.5 um, VSB of 0 and 0.2 V, every VGS, and the VDS values 0.04 to 1.32 V in 0.16 V steps and 0.6 V. It is 0.63 MB.

| Check | Second source | Result on this build |
|---|---|---|
| ID and gm at 2 um fingers, L 0.13 um, VGS 0.45 V, VDS 0.6 V, VSB 0 | ngspice .op of one device, w 4 um in 2 fingers | ID 11.2037 uA from the table, 11.20371 uA simulated, gm 206.076 uS and 206.0763 uS |
| ID and gm at 5 um fingers, L 0.13 um, VGS 0.6 V, VDS 0.6 V, VSB 0.2 V | ngspice .op of one device, w 10 um in 2 fingers | ID 206.910 uA and 206.9099 uA, gm 2.12031 mS and 2.120306 mS |
| fT at 5 um fingers, L 0.13 um, VGS and VDS 0.6 V, VSB 0 | frequency where the AC current gain of one device falls to 1, drain AC-shorted | 27.9 GHz from the table, 31.3 GHz simulated |

Both .op checks require agreement within 1 percent. The table and the simulation agree to the table's sixth digit, since both points lie on the grid. At the 2 um point the table gives 2.80 uA/um and at 5 um fingers 3.78 uA/um, and a test requires the two to differ by more than 10 percent so that a table which ignored its finger axis would fail.

The current-gain crossing lies 12 percent above gm/(2 pi Cgg) because the shorted drain lets the gate-drain capacitance carry current forward. The test's band of 20 percent holds that and still fails a missing 2 pi or the intrinsic capacitance alone. Other tests check that each corner orders the current as its name says, that the threshold falls with temperature and rises with VSB, that each table edge and each unreachable target fails just past it, that a finger width off the axis (3 um and 2.001 um) fails with both widths named, that a missing, garbled or misnamed table fails, a table without its finger column among them, that the CSV writer gives the same text as pandas, and that the kit name nokit fails. Two more check that the deck draws each instance at its labelled finger width times the finger count, and that a table whose header counts 1 or 3 fingers is divided by that count.

### Points between the grid

One test holds the built tables against direct .op points between the grid points. For each device at tt, ss and ff it draws 40 points with a fixed seed, each at a temperature at least 1 C from every grid temperature and at a random VDS from 0.04 to 1.3 V, VSB from 0 to 0.6 V, length and finger width. A first ngspice run gives each point's threshold at VGS 0.5 V. Half the points then take a VGS from 150 mV below that threshold to 100 mV above it, where the mixer's quad sits, and the others a VGS from 150 mV below it to 1.3 V. A second run, with one instance and its own sources per point and one `op` per temperature, gives ID and gm. The lookup must match ID/W within 5 percent and gm/ID within 3 percent at every point. The ss nmos draw also holds the two points of finding 32, at 2 um fingers.

The figures below come from the test's draw of 242 points on the tables of this page, and from the same draw against the tables and lookups before this change, with -40, 27 and 125 C and straight blends.

| Figure | Three temperatures, straight blend | Seven temperatures, blend of this page |
|---|---|---|
| Worst ID/W error | +159 percent | -4.0 percent |
| Worst gm/ID error | -22.9 percent | -0.58 percent |
| Points outside 5 percent in ID/W | 123 of 242 | none |
| ID/W and gm/ID at ss, 60 C, VGS 0.373 V, VDS 0.866 V, VSB 0.1 V, L 0.13 um | +76.3 and -16.7 percent | +0.01 and -0.11 percent |
| ID/W and gm/ID at ss, -10 C, VGS 0.367 V, VDS 0.664 V, VSB 0.3 V, L 0.5 um | +24.7 and -14.6 percent | -1.09 and -0.57 percent |

The worst point of the new blend lies in triode at VDS 0.055 V (pmos, ss, 3.1 C, L 0.5 um, 5 um fingers), where the current bends most between the first VDS points.

## Performance

`make benchmark-tables` times a whole `make tables` run, plots included, and 10,000 gm/ID lookups. The figures below come from the runs named in the first column on this machine, an eight-core machine that other jobs share. CI gives this stage 2 minutes on 2 cores.

| Run | Three temperatures, straight blend | Seven temperatures, blend of this page |
|---|---|---|
| `taskset -c 0,1 make tables` from an empty `build/tables` | 20.3 s | 48.3 s |
| `taskset -c 0-3 make benchmark-tables`, tables with plots on 4 workers | 12.7 s | 30.2 s |
| `taskset -c 0-3 make benchmark-tables`, 10,000 gm/ID lookups | 1.49 s | 1.66 s |
| `taskset -c 0,1 make benchmark-tables`, tables with plots on 2 workers | not run | 46.9 s |

One run of the nmos at tt, timed on one core, shows where the time goes. The first column is the build before the finger axis, with ten lengths at one width.

| Stage | Ten lengths, one width | Four lengths, two widths |
|---|---|---|
| ngspice | 7.7 to 9.8 s | 4.8 to 5.8 s |
| Reading the raw files | 1.5 to 1.7 s | 0.2 s |
| Writing the CSV | 6.2 to 8.9 s | 2.0 to 2.1 s |

Five changes hold the build within 60 s with twice the widths. The tables keep only the four lengths in use, and the deck's reltol saves the third Newton pass. spicelib reads every trace of a raw file in one pass, where it used to read the whole file again for each trace. The CSV is written by formatting each row with Python's `%` operator, which gives the same text as pandas' `to_csv` with `float_format="%.6g"` in about a quarter of the time. The plots are drawn one corner per worker with a fixed layout, since a constrained layout draws each figure twice, and take about 7 s of the wall time against 18 s before. At seven temperatures the same run of the nmos at tt on one core spent 7.5 s in ngspice and 2.6 s writing its CSV of 399,168 rows, 56 MB. A lookup gathers every figure from one array that holds them all, and the cubic's weights for each grid interval are prepared when the table is read, which keeps the lookups near their time with the straight blend.
