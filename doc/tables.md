# Transistor tables

The sizing reads the kit's low-voltage devices, sg13_lv_nmos and sg13_lv_pmos, from tables rather than from hand formulas. `aalsize/tables.py` simulates each device once per cornerMOSlv corner (tt, ss, ff, sf, fs) and writes one table per device and corner. `make tables` writes them to `build/tables/` and the plots of this page to `doc/`.

## Simulation

Each corner is one ngspice run with one model load. The deck, from `templates/tables.spice.j2`, holds one instance per channel length, all on the same gate, drain and body nodes, with the source on ground. Inside that session a nested DC sweep of VGS and VDS runs for every pair of temperature and VSB, stepped with `option temp` and `alter`. Each sweep is written to its own raw file and read back with spicelib. The ten runs (five corners, two devices) go to a pool of worker processes, one per core, each in its own folder under `build/tables/run/` and each ngspice run on one thread.

| Axis | Values |
|---|---|
| L | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2 and 4 um |
| Temperature | -40, 27 and 125 C |
| VSB | 0, 0.2, 0.4 and 0.6 V |
| VDS | 0.04 to 1.32 V in 40 mV steps |
| VGS | 0 to 1.325 V in 25 mV steps |

The pmos is swept with the same magnitudes and opposite signs, and its table holds magnitudes. Every device is 10 um wide in 2 fingers, so the fingers are 5 um like the mixer's unit devices, and every figure is divided by that width.

## Table contents

Each table is a CSV file whose first line names its generator, device, corner and width. Its columns are the grid (`l_um`, `temp_c`, `vsb`, `vds`, `vgs`) and the operating-point values of the PSP model as ngspice reports them.

| Column | Meaning |
|---|---|
| ids, gm, gds | drain current, transconductance and output conductance |
| cgg, cgs, cgd | intrinsic gate capacitances |
| cgsol, cgdol | gate-source and gate-drain overlap capacitances |
| cjd | drain junction capacitance |
| vth, vdss | threshold voltage and saturation voltage |

PSP reports its gate capacitances without the overlap terms. At L = 0.13 um and gm/ID = 10 the overlaps are about three quarters of the gate capacitance, so the tables take the total, cgg + cgsol + cgdol, for fT. Without them fT read 3.4 times too high against the current-gain simulation below.

| Derived figure | Definition |
|---|---|
| gm/ID | gm / ids |
| ID/W | ids / W, in A/um |
| gm/gds | gm / gds |
| fT | gm / (2 pi (cgg + cgsol + cgdol)) |
| Cgg/W, Cgs/W, Cgd/W, Cjd/W | (cgg + cgsol + cgdol) / W, (cgs + cgsol) / W, (cgd + cgdol) / W, cjd / W |

## Lookups

`tables.load(device, corner)` returns a `Table`. Its lookups take L, which must be a table value, and the temperature, VDS and VSB, which are interpolated linearly between grid points. Each returns a `Point` with VGS, gm/ID, ID/W, fT, gm/gds, VTH, VDSAT and the capacitances per width.

| Call | Answers at |
|---|---|
| `at_gmid(gmid, temp, length, vds, vsb)` | a given gm/ID |
| `at_vgs(vgs, temp, length, vds, vsb)` | a given VGS |
| `at_id_w(id_w, temp, length, vds, vsb)` | a given current density |

gm/ID peaks in weak inversion and falls again at the lowest gate voltages, where leakage takes over the drain current. `at_gmid` therefore answers on the branch above the peak. Any value outside the table, whether a length that is not on the grid, a temperature or bias beyond its edge, or a gm/ID or current density that the curve does not reach, raises `TableError`. Nothing is extrapolated.

## Plots

Each plot shows gm/ID against ID/W and fT against gm/ID at 27 C, |VDS| = 0.6 V and VSB = 0 for four lengths, the nmos above and the pmos below, on the branch that `at_gmid` uses.

| Corner | Plot |
|---|---|
| tt | ![tt](tables_tt.png) |
| ss | ![ss](tables_ss.png) |
| ff | ![ff](tables_ff.png) |
| sf | ![sf](tables_sf.png) |
| fs | ![fs](tables_fs.png) |

## Verification

`tests/test_tables.py` runs on a slice of the tt nmos table (27 C, L of 0.13 and 0.5 um, VSB of 0 and 0.2 V, every other VDS), committed as `tests/cases/sg13_lv_nmos_tt_slice.csv` and cut by `make tables-slice`, and on the tables that `make tables` builds.

| Check | Second source | Result on this build |
|---|---|---|
| ID and gm at L 0.13 um, VGS 0.6 V, VDS 0.6 V, VSB 0.2 V | ngspice .op of one device | within 1 percent, as the test requires |
| fT at L 0.13 um, VGS and VDS 0.6 V, VSB 0 | frequency where the AC current gain of one device falls to 1, drain AC-shorted | 27.9 GHz from the table, 31.3 GHz simulated |

The current-gain crossing lies 11 percent above gm/(2 pi Cgg) because the shorted drain lets the gate-drain capacitance carry current forward. The test's band of 20 percent holds that and still fails a missing 2 pi or the intrinsic capacitance alone. Other tests check that each corner orders the current as its name says, that the threshold falls with temperature and rises with VSB, that each table edge and each unreachable target fails just past it, that a missing, garbled or misnamed table fails, and that the kit name nokit fails.

## Performance

`make benchmark-tables` times a whole `make tables` run, plots included, and 10,000 gm/ID lookups. It was run here under `taskset -c 0,1`, on two cores of an eight-core machine.

| Figure | Value |
|---|---|
| Tables of 5 corners and 2 devices, with plots, 2 workers | 47.2 s |
| 10,000 gm/ID lookups | 1.31 s |
