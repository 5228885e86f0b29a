# shmixer

`shmixer` is the stacked, double-balanced sub-harmonic Gilbert mixer of the tuning-inductor paper (Analysis and Evaluation of Using a Tuning Inductance on the Performance of Gilbert Cell-Based CMOS Sub-Harmonic Mixer, section Mixer Structure and Design Criteria). Its RF input is at 2.41 GHz, its LO at 1.2 GHz in four phases and its IF at 10 MHz. This release holds the mixing core and the two tuning inductors. The bias reference, the trim DAC and cap bank, the LO terminations, the bleeders with their common-mode loop and the benches are not built yet and stand in `signoff/pending`.

## Circuit

The LO quad M1 to M4 sits on `vss`. M1 and M2 take `lo_0` and `lo_180` and share the drain node `e_p`. M3 and M4 take `lo_90` and `lo_270` and share `e_n`. Their summed currents carry 2f_LO in antiphase between the two nodes. A tuning inductor Le joins `e_p` to `cs_p`, the common source of the RF pair M5 and M6, and a second one joins `e_n` to `cs_n`, the common source of M7 and M8. M5 and M8 take `rf_p`, M6 and M7 take `rf_n`, and their drains cross onto `if_p` and `if_n` so that the DC transconductance cancels and only the 2f_LO modulation of the tails mixes. An rppd load runs from `vdd` to each IF node. A cap_cmim at each LO drain node sets most of C_e, and a cap_cmim across the IF outputs filters the f_LO and 2f_LO residue.

Every transistor is a repeated unit instance of sg13_lv_nmos, so the schematic and the layout hold the same devices one for one.

| Device | Units | Unit size | Nets (drain, gate, source) |
|---|---|---|---|
| M1 | 4 | w 10 um, l 0.13 um, 4 fingers | e_p, lo_0, vss |
| M2 | 4 | as M1 | e_p, lo_180, vss |
| M3 | 4 | as M1 | e_n, lo_90, vss |
| M4 | 4 | as M1 | e_n, lo_270, vss |
| M5 | 4 | w 40 um, l 0.13 um, 8 fingers | if_p, rf_p, cs_p |
| M6 | 4 | as M5 | if_n, rf_n, cs_p |
| M7 | 4 | as M5 | if_p, rf_n, cs_n |
| M8 | 4 | as M5 | if_n, rf_p, cs_n |
| Dummies | 4 quad, 2 RF | as their row | all on vss |
| Loads | 2 | rppd, w 2 um, l 4 um | vdd to if_p, vdd to if_n |
| C_e | 2 | cap_cmim, 11.5 by 11.5 um | e_p and e_n to vss |
| IF filter | 1 | cap_cmim, 30 by 30 um | if_p to if_n |
| Le | 2 | inductor2, w 3.9 um, s 2.1 um, d 70.4 um, 8 turns | e_p to cs_p, cs_n to e_n |

These are the first sizes of `specs/shmixer.toml`, taken from the plan's starting point, and the sizing tool replaces them. With the spiral's 15.5 ohm of series resistance at 2.4 GHz (doc/spiral.md) and C_e near 450 fF, whose reactance is 147 ohm, the network Q reaches 3 only when gm5 + gm6 is at least about 30 mS. The plan's 15 mS per RF device therefore leaves no margin for that row.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | RF, biased from outside in this release |
| lo_0, lo_90, lo_180, lo_270 | input | LO phases, biased from outside in this release |
| if_p, if_n | output | IF |

The nets `e_p`, `e_n`, `cs_p` and `cs_n` are labelled on their TopMetal1 feed lines in the top cell so that benches can probe them.

## Layout

`aalsize/layout/` draws both cells with klayout.db and the SG13_dev PCells. The two spirals sit side by side above the core, the right one the mirror image of the left, with 10 um between their outlines so that their no-fill markers stay separate. The core lies centred below them, and its TopMetal1 pads for `e_p`, `cs_p`, `cs_n` and `e_n` sit straight under the spiral leads, so each feed line is a short vertical strip. Inside the core a closed ptap guard ring holds the LO quad in two common-centroid rows (M1 M2 M3 M4 M4 M3 M2 M1 over M4 M3 M2 M1 M1 M2 M3 M4, a dummy at each end) and the RF units interdigitated in one row. The IF capacitor and the loads sit below the ring, the tank capacitors at the top corners, and the other ports on pads along the bottom edge.

| Figure | Value |
|---|---|
| shmixer box | 454.72 by 305.71 um |
| shmixer.area_um2 | 139010 |
| shmixer_core box | 272.35 by 78.35 um |
| shmixer_core.area_um2 | 21339 |
| shmixer.wiring_fF | 578.1 |
| shmixer_core.wiring_fF | 425.9 |

The figures come from `signoff run signoff/mixer.toml -v` on the views that `make views` builds from the default specification.

## Layout-geometry check

`make check-layout` runs `aalsize/layout/check.py` on the top cell's GDS in plain Python. It reads three properties that DRC and LVS do not judge and prints PASS or FAIL for each.

| Check | Passes when |
|---|---|
| guard ring | one closed ptap diffusion (Activ under pSD) encloses every gate finger of the quad (a drain on `e_p` or `e_n`) and of the RF pairs (a source on `cs_p` or `cs_n`), and it lies on `vss` |
| centroid | the fingers with a drain on `e_p` or `e_n` form four devices by gate net, equal in number of fingers, whose centroids agree to below one database unit (1 nm) |
| mirror | the top cell holds two spirals, and the left one mirrored about the line halfway between their outer edges equals the right one on TopMetal2, TopVia2, TopMetal1 and the inductor outline |

The check extracts the core's NMOS fingers with KLayout's netlist extractor and names their nets from the port labels, so a finger belongs to a device by its wiring, not by the placement data. The gates are told apart by net alone, which holds when they sit behind coupling capacitors on unlabelled nets. The tolerance of the centroid lies well inside the 5 nm layout grid, because every finger sits on the 1 nm database grid and any real offset shows as a whole unit. The command exits with 1 when a check fails and with 2 when the GDS is missing, unreadable or without the two cells. The fault "no guard ring" (`tests/faults/no_guard_ring.patch`) draws the core without its ring, and signoff's faults check expects this command to fail on it.

## Extraction

`signoff extract` writes the core's netlist with Magic's wire resistance and capacitance. `aalsize extract` builds the top cell's netlist from it, the two inductor2 instances with `substrate=0`, the spirals' substrate capacitance per end as plain capacitors to `vss`, and the TopMetal1 feed lines outside the core at the kit's Magic rates of 5.649 aF/um2 and 37.383 aF/um of edge. signoff's pex check accepts it on the top cell.

## Sign-off

DRC, LVS and pex pass on both cells. LVS of `shmixer` runs through the kit's KLayout deck, which extracts each spiral as an inductor2 with its substrate terminal and orders its two ends by x. For that reason the right spiral's instance lists `cs_n` first. Every specification row but the area stands open in `signoff/pending` until its bench exists.
