# shmixer

`shmixer` is the stacked, double-balanced sub-harmonic Gilbert mixer of the tuning-inductor paper (Analysis and Evaluation of Using a Tuning Inductance on the Performance of Gilbert Cell-Based CMOS Sub-Harmonic Mixer, section Mixer Structure and Design Criteria). Its RF input is at 2.41 GHz, its LO at 1.2 GHz in four phases and its IF at 10 MHz. This release holds the mixing core with its passive bias network and the two tuning inductors. The bias reference, the trim DAC and cap bank, the common-mode loop and the benches are not built yet and stand in `signoff/pending`, so the three bias voltages enter as ports. On the extracted netlist the block misses the conversion gain limit of 3 dB at 125 C and 1.08 V, which stands open in `signoff/pending` under `mixer:spec:conversion_gain`.

## Circuit

The LO quad M1 to M4 sits on `vss`. M1 and M2 are driven by `lo_0` and `lo_180` and share the drain node `e_p`. M3 and M4 are driven by `lo_90` and `lo_270` and share `e_n`. Their summed currents carry 2f_LO in antiphase between the two nodes. A tuning inductor Le joins `e_p` to `cs_p`, the common source of the RF pair M5 and M6, and a second one joins `e_n` to `cs_n`, the common source of M7 and M8. M5 and M8 are driven by `rf_p`, M6 and M7 by `rf_n`, and their drains cross onto `if_p` and `if_n` so that the DC transconductance cancels and only the 2f_LO modulation of the tails mixes. An rppd load runs from `vdd` to each IF node, and a PMOS bleeder beside it carries most of the core current into that node, with its gate on `vb_bleed`. A cap_cmim at each LO drain node sets most of C_e, and a cap_cmim across the IF outputs filters the f_LO and 2f_LO residue.

No gate sits on a pad. Each input reaches its own gate net (`g_lo_0`, `g_lo_90`, `g_lo_180`, `g_lo_270`, `g_rf_p`, `g_rf_n`) through a cap_cmim. An rppd from each LO gate net to `vb_lo` sets the quad's gate bias, and an rppd from each RF gate net to `vb_rf` biases the RF pair. The LO inputs are not matched to 50 ohm. Each LO coupling capacitor and bias resistor is sized for the capacitance of its gate net, so that the gate sees most of the source's EMF and a step of `vb_lo` settles within a few LO periods (`doc/sizing.md`, section LO input).

Every transistor is a repeated unit instance, so the schematic and the layout hold the same devices one for one. Every size comes from the sizes record `build/sizes/shmixer.json`, which `aalsize size` writes and `aalsize/mixer/sizes.py` checks against the kit's limits. The table names the record's entry of each device.

| Device | Units | Entry | Nets |
|---|---|---|---|
| M1 | 4 | quad | e_p, g_lo_0, vss (drain, gate, source) |
| M2 | 4 | quad | e_p, g_lo_180, vss |
| M3 | 4 | quad | e_n, g_lo_90, vss |
| M4 | 4 | quad | e_n, g_lo_270, vss |
| M5 | 4 | rf | if_p, g_rf_p, cs_p |
| M6 | 4 | rf | if_n, g_rf_n, cs_p |
| M7 | 4 | rf | if_p, g_rf_n, cs_n |
| M8 | 4 | rf | if_n, g_rf_p, cs_n |
| Dummies | 4 and 2 | quad and rf | all on vss |
| Bleeders | 1 or more a side | bleeder | if_p or if_n, vb_bleed, vdd, with the bulk on vdd |
| Loads | 2 | load | vdd to if_p, vdd to if_n |
| LO coupling | 4 | lo_coupling | each LO pad to its gate net |
| LO bias | 4 | lo_bias | each LO gate net to vb_lo |
| RF coupling | 2 | rf_coupling | each RF pad to its gate net |
| RF bias | 2 | rf_bias | each RF gate net to vb_rf |
| C_e | 2 | tank_cap | e_p and e_n to vss |
| IF filter | 1 | if_cap | if_p to if_n |
| Le | 2 | le | e_p to cs_p, cs_n to e_n |

The NMOS and PMOS entries give w, l and the finger count ng, the rppd and cap_cmim entries w and l, and le the inductor2 parameters w, s, d and nr_r. Each resistor's third terminal is on `vss`, the bleeders' bulk on `vdd`, and each coupling capacitor's plus terminal, its top plate, is on the pad. The bleeder entry is the whole device of one side. A bleeder of more than 16 fingers (`BLEEDER_FINGERS`) becomes as few instances as keep each within that count, with finger counts that differ by one at most and the same finger width, so that together they hold the entry's w and ng. A bleeder of 71 fingers, for example, becomes instances of 15, 14, 14, 14 and 14 fingers.

`aalsize size` (`doc/sizing.md`) chooses every size. It puts the gain peak of the loaded L-section at 2f_LO and holds the 2f_LO modulation of the current into the RF pair below its mean, rather than aiming at a network Q. It also rounds the bleeder up to whole instances of 16 fingers, so that the layout repeats one instance.

## Sizes record

`aalsize size` writes the record to `build/sizes/`, in a file named after its specification (`build/sizes/shmixer.json` for `specs/shmixer.toml`). It holds one entry per device kind under `devices`, each with the parameters of its PCell and lengths in um, and under `specification` the path of the specification it was sized from and the SHA-256 digest of that file's text. `aalsize/mixer/sizes.py` reads it for the netlists (`aalsize netlist --sizes`), the layout (`-rd spec=` and `-rd sizes=` to `aalsize/layout/build.py`), the own extraction and the sizing's benches. Each reader names the specification in use and refuses a record sized from another specification or from another version of the same one, with an error that names both. It also rejects a record that breaks one of the limits below, with an error that names the bad entry or field. A record whose sizing missed a target of the specification lists the misses under `missed`, and every reader refuses it.

`make` keeps two small files beside the build, `build/specification` with the path and digest of the specification in use and `build/sizes/NAME.sha256` with the digest of each one's text, and rewrites either only when it changes. The netlists, the layout and the extraction depend on the first and the record on the second, so `make SPEC=FILE` sizes and draws FILE, a following `make` draws the default again, and an edit of a specification's text sizes it again whatever the file times say.

| Check | Limit |
|---|---|
| MOS finger width, w over ng | 0.15 to 10 um |
| MOS length | 0.13 to 10 um |
| MOS fingers | 1 to 100 |
| rppd w and l | at least 0.5 um |
| cap_cmim w and l | at least 1.14 um |
| any length | above 0 and at most 1000 um, rounded to whole nanometres |
| ng, nr_r | whole numbers |
| le | a geometry that the inductor2 PCell draws |

A missing entry or field, an unknown field, a value that is not a number, a missing file and garbled JSON are rejected the same way, and `sizes.write` writes nothing for a record that fails.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | RF, AC-coupled on chip and biased from `vb_rf` |
| lo_0, lo_90, lo_180, lo_270 | input | LO phases, AC-coupled on chip and biased from `vb_lo`, not matched to 50 ohm |
| if_p, if_n | output | IF |
| vb_lo | input | LO gate bias, through the four LO bias resistors |
| vb_rf | input | RF gate bias |
| vb_bleed | input | gate voltage of the bleeders, driven by the common-mode loop once it exists |

`shmixer_core` has these ports and also `e_p`, `e_n`, `cs_p` and `cs_n`, which the top cell joins to the spirals. They are labelled on their TopMetal1 feed lines in the top cell so that benches can probe them. Both port lists stand once, as `CORE_PORTS` and `TOP_PORTS` in `aalsize/mixer/core.py`, and the templates, the own extraction and the tests read them from there.

## Layout

`aalsize/layout/` draws both cells with klayout.db and the SG13_dev PCells. It places everything from the sizes record and the PCells' own extents, so a new record moves the devices and their wiring without any hand-set coordinate. The two spirals sit side by side above the core, the right one the mirror image of the left, with 10 um between their outlines so that their no-fill markers stay separate. The core lies centred below them, and its TopMetal1 pads for `e_p`, `cs_p`, `cs_n` and `e_n` sit straight under the spiral leads, so each feed line is a short vertical strip.

Inside the core a closed ptap guard ring holds the LO quad in two common-centroid rows (M1 M2 M3 M4 M4 M3 M2 M1 over M4 M3 M2 M1 M1 M2 M3 M4, a dummy at each end) and the RF units interdigitated in one row. The tank capacitors sit at the ring's top corners. Every new device lies outside the ring. The bleeders sit next to it within its width, in rows that hold `if_p`'s instances left of the centre line and `if_n`'s mirrored on the right. A bleeder that fits takes one row below the ring. A wider one takes as many rows as it needs, placed alternately below and above the ring so that they stay balanced about it, and the `vdd` and `vb_bleed` runners then cross the ring on Metal4 to reach the rows above. Each row lies in one NWell, and an ntap strip on `vdd` runs along every instance, which meets the kit's latch-up rules LU.a and LU.b. The drains of a side run out on one track to its IF runner, and the gates reach a `vb_bleed` line under each row.

Below the lower bleeder row a Metal4 channel carries the gate and IF runners that leave the ring to a band above the bottom edge. The runners, channel tracks and spines of the RF gate and IF nets are 2 um wide and those of the LO nets 1 um, since the resistance of the former costs conversion gain while the capacitance of the latter lowers the LO swing at the quad's gates. The band holds the IF capacitor with the loads in its middle and an input column on each side for every input, the RF columns nearest the middle. Each column stacks the pad, the coupling capacitor and the bias resistor, with a Metal5 spine from the capacitor's bottom plate, the gate net, up to the channel. The bias resistors reach Metal2 lines for `vb_lo` and `vb_rf`, whose pads sit at the two outer ends of the bottom edge. The other ports, `vdd`, `vss`, `vb_bleed`, `if_p` and `if_n`, have their pads on the bottom edge between the columns. Every port is a labelled TopMetal1 pad in the core, and the top cell labels a copy of each pin.

### Wiring of the tank, the quad and the feeds

The quad's return, the RF pairs' sources and the tank capacitors carry the core current or the tank's circulating current, and resistance there lowers the quad's current and damps the tank. Their wiring is therefore short and wide. The resistance of the RF gate, IF, e and supply wiring cost about 1.2 dB of conversion gain on an earlier layout (`doc/sizing.md`, section Predictions against ngspice), so those nets are widened too (section Feed resistance).

| Net | Wiring |
|---|---|
| vss | The pad's via stack is as wide as the pad. A Metal3 runner fills the room between the `vb_bleed` and `if_n` runners, with Metal4 in parallel above the IF capacitor, and ends in a Metal3 plate over the whole quad. The plate reaches both rows' `vss` tracks through rows of Via2 and the ring's bottom side through a via stack, and the lower row's source stripes also run straight into that side. |
| cs_p, cs_n | Each cs track carries a Metal3 strap as high as the RF row, stacked up to TopMetal1 along the row except within 9.5 um of the centre line, which the `vdd` and `vb_bleed` runners need where they cross the ring. |
| C_e return | A Metal5 strap over the ring's top side joins the two tank capacitors' bottom plates, so the tank current between the two sides does not pass through the ring's Metal1. |
| e_p, e_n | The drain tracks stay on Metal2 within the rows, since a strap over them would add to C_e. A Metal3 strip beside the vss plate joins a net's tracks in both rows, so the tracks end at the quad's edge, and the stack to TopMetal1 stands at the upper row alone. TopMetal1 runs from there to the spiral lead. |
| g_rf_p, g_rf_n | Inside the ring each RF gate track carries a Metal3 strap through a row of Via2 along its length. Each RF unit reaches its track through three stubs spread along its gate bar, each with two Via1. |
| if_p, if_n | The RF row's drain tracks take the row's height less the spaces, 1.36 um each. The IF runners, their channel tracks and the drops to the pads are 2 um wide. |
| vdd | The riser from the pad to the bleeder rows is 2 um wide. |

### Feed resistance

The conversion transient of the sizing at tt at the corner bias gives 8.78 dB on the schematic. The full own extraction of the layout at e30ac78, with 1 um runners and the quad's drain stacks at the slots outside the ring, gave 6.60 dB (the reduction stage of `.ci/run` at cfb4241). The changes of the table above bring it to 7.16 dB, measured by `make check-reduction` on the views of this layout (section Post-layout netlist). Scratch runs of the same transient on the reduced netlist, with the wire resistors below 1 ohm shorted, put 0.18 dB of the gain on the drain stacks beside the plate, 0.34 dB on the 2 um feeds, the RF gate straps and stubs and the vdd riser, and 0.05 dB on the wider RF drain tracks.

Further scratch runs scaled one group of wire elements in a copy of this layout's full extraction, reduced the copy and ran the same transient, against 7.26 dB for the reduced netlist unchanged. They show where the gap to the schematic now lies.

| Nets | Resistors divided by 10 | Capacitors divided by 1000 |
|---|---|---|
| g_rf_p, g_rf_n | 7.47 dB | 7.63 dB |
| if_p, if_n | 7.43 dB | 7.21 dB |
| e_p, e_n | 7.42 dB | 7.46 dB |
| cs_p, cs_n | 7.33 dB | 7.13 dB |
| vdd, vss | 7.34 dB | not run |
| g_lo_0 to g_lo_270 | not run | 7.63 dB, with the supply current at 1.94 mA against 1.77 mA |
| every net | 7.92 dB | 8.06 dB |

The full extraction's gain lies 1.62 dB below the schematic's, where the plan allows 1 dB. With every wire resistor divided by 10 the reduced netlist would still lie 0.86 dB below, so the wiring capacitance now weighs more than the resistance. The capacitance of the RF gates divides the RF drive with the RF coupling capacitor, that of the LO gates divides the LO drive and lowers the quad's current, and that on `e_p` and `e_n` moves the tank's peak. The sizing can answer those on the extracted view with larger coupling capacitors and C_e from the extracted resonance, and that pass is not built yet (`signoff/pending`, row `sizing:mixer`).

### LO routing

Each victim net must see the same capacitance from the two phases of an LO pair, since the difference injects f_LO into the tank. The gate tracks of the four phases run on Metal2 in the channel between the two quad rows, from the bottom `g_lo_0`, `g_lo_180`, `vss`, `g_lo_90` and `g_lo_270`, and leave the ring on the side of their runners, the first pair on the left with `e_p` and the second on the right with `e_n`. Below the ring the Metal4 channel carries, from the bottom, the IF tracks, the RF gate tracks and the two LO pairs, and each input column's Metal5 spine rises through the lower tracks to its own. Four measures keep the pairs balanced.

| Measure | Effect |
|---|---|
| vss shields at both edges of the channel | The rows' drain tracks next to the channel face `vss` instead of the outer gate track of a pair. The two shields and the middle `vss` track run on from the ring to the outermost LO runner on each side, so that the gate tracks pass the tank stacks between `vss`. |
| drain stack at the upper row | The Metal3 strip that joins a drain net's two rows crosses the gate tracks of its side at right angles, so both phases of a pair see the same overlap. TopMetal1 leaves at the upper row, above the gate tracks and the tops of the LO runners. |
| vss shield in the Metal4 channel | A `vss` track between the RF gate tracks and the lowest LO tracks, joined to the `vss` Metal4 beside the centre line, ends the run of `g_lo_180` beside `g_rf_p` and of `g_lo_270` beside `g_rf_n`. |
| IF and RF gate tracks past the LO spines | The IF and RF gate tracks run on past the outermost LO spine of their side, so that the spines of both phases cross them and not the inner one alone. |

The first layout of the 0.5 um quad took its TopMetal1 out of the slot at both rows and ran it along the gate track of `g_lo_0` to the spiral lead. There `e_p` took 3.67 fF from `g_lo_0` and 1.45 fF from `g_lo_180` (design review, finding 25), and `g_rf_p` 2.26 fF from `g_lo_180` and 0.22 fF from `g_lo_0`. With the measures above the two phases' couplings to `e_p` differ by 0.018 fF and to `g_rf_p` by 1.27 fF. The largest differences left at victim nets are 1.30 fF at the RF gates, from the input column of `rf_p`, which stands beside that of `lo_180` alone, 1.03 fF at the RF inputs for the same reason, and 0.40 fF at the IF nodes. Each lies below a tenth of its bound (section Extraction symmetry check). The LO ratio on the extracted netlist is given in `doc/shmixer_post_layout.md`.

Every source/drain stripe reaches its Metal2 track through as many Via1 as the track's height holds. Metal4 runs over the ring only for the `vdd` and `vb_bleed` runners, so Metal3 inside the ring is free for the plate and the straps.

### Figures

The figures below are those of the sizes record that `make size` writes.

| Figure | Value |
|---|---|
| shmixer box | 406.64 by 343.11 um |
| shmixer.area_um2 | 139522 |
| shmixer_core box | 281.94 by 139.79 um |
| shmixer_core.area_um2 | 39412 |
| shmixer.wiring_fF | 1465.8 |
| shmixer_core.wiring_fF | 1357.5 |

The figures come from `signoff run signoff/mixer.toml --only drc,lvs,pex` on the views that `make views` built from the record of the sizing with the 0.5 um quad of the area study, 8 um wide in four fingers per unit. The core stays within the spirals' width, so the input band, the bleeder rows and the shields add only height.

The tank's .ac bench of the sizing (`benches.ac`), run at tt with the LO off and the quad at the prediction's bias, gives the figures below on the schematic and on the own extracted netlist of that record. The sizing predicts the peak at 2.400 GHz with its estimate of the wiring.

| Figure | Schematic | Extracted |
|---|---|---|
| Peak of the current gain into the spiral | 2.39 GHz | 2.40 GHz |
| Current gain at the peak | 1.45 | 1.41 |
| Supply current | 1.72 mA | 1.69 mA |

The conversion transient at tt gives 8.64 dB on the schematic and 6.97 dB on the full extracted netlist at the prediction's bias (`doc/sizing.md`, section Predictions against ngspice, which also gives the share of the wire resistance measured on an earlier layout).

## Layout-geometry check

`make check-layout` runs `aalsize/layout/check.py` on the top cell's GDS in plain Python. It reads four properties that DRC and LVS do not judge and prints PASS or FAIL for each.

| Check | Passes when |
|---|---|
| guard ring | one closed ptap diffusion (Activ under pSD, clear of GatPoly and outside NWell) encloses every gate finger of the quad (a drain on `e_p` or `e_n`) and of the RF pairs (a source on `cs_p` or `cs_n`), and it lies on `vss` |
| centroid | the fingers with a drain on `e_p` or `e_n` form four devices by gate net, equal in number of fingers, whose centroids agree to within 0.5 nm |
| pitch | the gates of the quad lie in two rows and those of the RF pairs in one, and every gate of a row sits exactly on the row's pitch, the finger pitch within a unit and the unit pitch between units |
| mirror | the top cell holds two spirals, and the left one mirrored about the core's axis of symmetry, the middle of its prBoundary, equals the right one on TopMetal2, TopVia2, TopMetal1 and the inductor outline |

The check extracts the core's NMOS fingers with KLayout's netlist extractor and names their nets from the port labels, so a finger belongs to a device by its wiring, not by the placement data. The gates are told apart by net alone. Each gate net sits behind its coupling capacitor without a label, and its bias resistor does not join it to the other gate nets in this extraction, because the rppd PCell draws its body on PolyRes and not on GatPoly. The bleeders lie in NWell, which the check leaves out of its NMOS fingers. GatPoly blocks the p+ implant and NWell parts p+ from the substrate, so a strip of either across the ring opens it, and the check reads the ring without them. A quad device moved as a whole by one database unit (1 nm) fails the centroid. One finger of a 16-finger device moved by one 5 nm grid step moves the centroid by 0.31 nm only and passes it, and the pitch check catches that move. It reads each row's pitch from the row's own gates, from either end, and holds every gate to its place to half a database unit, so a gate moved by 1 nm fails. The mirror axis is the core's and not the spirals' own, since an axis halfway between the spirals' outer edges moves with a spiral that moves, and a spiral moved by 5 nm, 100 nm or 5 um in x then still passed. The command exits with 1 when a check fails and with 2 when the GDS is missing, unreadable or without the two cells. The fault "no guard ring" (`tests/faults/no_guard_ring.patch`) draws the core without its ring, and signoff's faults check expects this command to fail on it.

## Extraction

`signoff extract` writes the core's netlist with Magic's wire resistance and capacitance. `aalsize extract --sizes build/sizes/shmixer.json` builds the top cell's netlist from it, the two inductor2 instances with `substrate=0`, the spirals' substrate capacitance per end as plain capacitors to `vss`, and the TopMetal1 feed lines outside the core at the kit's Magic rates of 5.649 aF/um2 and 37.383 aF/um of edge. It refuses a core netlist whose ports differ from `CORE_PORTS`, since its own instance of the core lists them in that order. signoff's pex check accepts it on the top cell.

### Extraction symmetry check

`make check-extraction` runs `aalsize/mixer/coupling.py` on `build/own/shmixer.spice`. It sums every capacitor between two nets, naming a node's net by the part of its name before `__`, and for each LO pair, lo_0 with lo_180 and lo_90 with lo_270, on the gate side of the coupling capacitors and on the input side, it takes the difference between the two phases' capacitance to each victim net (`e_p`, `e_n`, `cs_p`, `cs_n`, `g_rf_p`, `g_rf_n`, `rf_p`, `rf_n`, `if_p`, `if_n`) and between the two phases' whole load. It prints each difference against its bound and exits with 1 when one lies beyond it and with 2 when the netlist is missing, is not whole, holds a capacitor it cannot read or has no capacitance on an LO net.

Each bound is the capacitance whose f_LO feedthrough at the common sources equals that of 0.5 degree of phase error on `lo_180`. `make coupling` runs the sizing's LO-ratio transient on the schematic at tt at its corner bias, once with `lo_180` at 0.5 degree and once for each victim, pair and side with no phase error and a probe of 2 fF from the pair's first phase to the victim, or to `vss` for the load. The feedthrough is linear in the probe, since the schematic's own ratio lies at -139.0 dBc, so the bound is 2 fF times the ratio of the two amplitudes. The IF nodes carry a second kind of bound, since a coupling into `if_p` or `if_n` reaches the IF port directly and the rows on f_LO and 2f_LO at the IF judge exactly that path. For each IF node, pair and side `make coupling` also runs the sizing's conversion transient with the same probe and reads both residues. The schematic's own residues lie at -144.7 and -149.1 dBc, more than 20 dB below the sizing's target of -33 dBc, so each residue is linear in the probe and its bound is 2 fF times the ratio of the target's amplitude to the probe's. The bound of an IF node is the least of its LO-ratio bound and its two residue bounds, and the check prints for each IF row with a difference the residues that the probe predicts at it. It writes `doc/shmixer_coupling.toml` with the digest of the sizes it probed. `make check-extraction` refuses bounds whose digest is not that of the sizes in use, or which lack the IF residue probes. The tests repeat the `e_p` probe and simulate 10 fF from `g_lo_0` to `if_p` on the schematic against the probe scaled by five. The committed run gave these bounds.

| Victim | From the pair's own e net side | From the other pair |
|---|---|---|
| e_p, e_n | 1.42 fF (gate), 1.37 fF (input) | 2.63 fF (gate), 2.82 fF (input) |
| cs_p, cs_n | 2.04 fF (gate), 1.93 fF (input) | 2.96 fF (gate), 3.31 fF (input) |
| g_rf_p, g_rf_n | 16.2 fF (gate), 15.9 fF (input) | the same |
| rf_p, rf_n | 8.33 fF (gate), 14.6 fF (input) | the same |
| if_p, if_n | 5.13 fF (gate), 4.73 fF (input), set by f_LO at the IF (the LO ratio alone gives 16.1 and 18.4 fF) | the same |
| load | 8.33 fF (gate), 23.2 fF (input) | |
| IF port (`if_p` less `if_n`) | 5.13 fF (gate), 4.73 fF (input), set by f_LO at the IF | the same |

The largest share of a bound on the extraction of the sized record is 0.31, the load of `g_lo_270` against `g_lo_90`, 2.54 fF, which comes from the longer Metal4 track of `g_lo_270` to its column. The couplings of the first layout of the 0.5 um quad, kept in `tests/cases/shmixer_extracted_unbalanced.spice`, fail on `e_p` and `e_n` at 1.57 and 1.42 times the bound. The probe of 2 fF puts f_LO at the IF at -41.18 dBc from the gate side and -40.48 dBc from the input side, and 2f_LO at -73.9 and -77.7 dBc. A copy of the extraction with 3 fF added from `g_lo_270` to `if_p` therefore passes, its predicted f_LO residue being -37.66 dBc, and one with 10 fF from `g_lo_0` to `if_p` fails on the row of `if_p` itself at -27.41 dBc (`tests/test_coupling.py`). A direct conversion transient with those 10 fF on the schematic gave -27.31 dBc against -27.20 dBc from the probe scaled by five, and the test holds the two within 1 dB. Couplings into the two IF nodes that favour opposite phases add in the differential output, so two nodes each within their bound could together pass the target. The check therefore holds one more row per pair and side, the IF port, whose difference is that of `if_p` less that of `if_n` and whose bound is the lesser residue bound of the two nodes. With 3 fF from `g_lo_0` to `if_p` and 3 fF from `g_lo_180` to `if_n` each node passes and the port fails at 6 fF, while 3 fF from `g_lo_0` to both nodes leaves the port at zero.

### Post-layout netlist

Magic gives every finger an instance and every stripe, contact and gate tie a node, so the own extracted netlist of `shmixer` holds 545 device instances and about 5400 resistors, and the LO-ratio transient at tt cost about 3.3 ks of one core per simulated microsecond with ngspice's default solver. `aalsize extract --reduced` (`make extract`) writes `build/own/shmixer_reduced.spice`, the same netlist with the core reduced by `aalsize/reduce.py` in these steps.

| Step | What it does | Exact |
|---|---|---|
| Elimination | A node that holds only resistors and joins at most six others is replaced by the mesh of its neighbours, and parallel resistors are summed | yes |
| Short | Wire resistors below 0.5 ohm join their two nodes | no |
| Units | The fingers of one model, length, finger width and gate net that share diffusion stripes form a drawn unit, and its nodes on each net are joined, so that a quad unit's bulk sits at its source as in the schematic | no |
| Merge | Transistors on the same four nodes become one instance with m and the mean junction areas and perimeters, and dummies, whose four terminals lie on one net, are left out | yes for the merge |

The merge keeps each finger's width and takes m, because the kit's PSP instance with ng fingers and given junctions drew 17 percent less drain capacitance at 2.4 GHz than the same fingers apart, which moved the tank's peak by 3 percent. The reduced netlist of the sized record holds 59 instances, about 760 resistors and about 250 nodes, and `make extract` prints the counts before and after.

The transients of an extracted view solve with KLU, which factors both netlists in about a third of the time of the default solver. On the reduced netlist at tt the two solvers gave the same gain and LO ratio within 0.001 dB. In two runs of `make check-reduction` on the same layout and the same reduction, at a168e9e and 7fbd05d, KLU brought the full netlist's cost from 3297 to 1110 s per simulated microsecond and the reduced netlist's from 136 to 94 s.

`make check-reduction` (`aalsize/mixer/postlayout.py`) holds the reduced netlist to the full one at tt at the corner bias and prints the cost of each netlist from its LO-ratio transient at 2 degrees.

| Figure | Band |
|---|---|
| Conversion gain | 0.2 dB |
| LO ratio with `lo_180` at 2 degrees | 0.5 dB |
| Supply current in the conversion transient | 1 percent |
| Peak of the tank's current gain in the .ac | 1 percent |

A run of `make check-reduction` on the views of the layout with the wider feeds (section Feed resistance), with its seven runs in parallel on six cores, gave the figures below. The cost is the wall time of the LO-ratio transient at 2 degrees, 120 ns simulated, on one core, and `doc/ci.md` gives the figures of the CI run.

| Figure | Full | Reduced |
|---|---|---|
| Conversion gain | 7.15 dB | 7.26 dB |
| LO ratio with `lo_180` at 2 degrees | -34.00 dBc | -34.01 dBc |
| Supply current | 1.759 mA | 1.768 mA |
| Peak of the tank's current gain | 2.40 GHz | 2.41 GHz |
| Cost, single core | 2616 s per us | 255 s per us |

The schematic cost 176 s per simulated microsecond in the same run, against 79 s in the run of the earlier layout at 94d6fdb, so the machine ran the same decks about twice as slowly that day. On this layout, shorting the wire resistors below 1 ohm put the reduced supply current 1.23 percent above the full extraction's, outside its band, since the wider feeds split into more resistors below 1 ohm. The bound is therefore 0.5 ohm. In three pairs of runs side by side, the reduced LO-ratio transient took 31.0 s at 0.5 ohm against 26.9 s at 1 ohm, 15 percent more. The post-layout figures at the five CI corners, schematic against the reduced netlist, are in `doc/shmixer_post_layout.md`.

The reduced netlist carries the kit's mismatch as the schematic does, and the full extraction does not. The kit draws w and l once per instance, so a device's spread depends on how many instances hold it. The reduction keeps one instance per drawn unit with m for its fingers, as the schematic draws it, while the full extraction gives every finger an instance (design review, finding 41). `tests/test_reduced_mismatch.py` checks one instance per unit and holds the spread of VGS of M5 and M1 in the reduced netlist within 10 percent of the schematic's, over 1000 copies a view in one deck at tt with the kit's mismatch library. A run of `pytest -s tests/test_reduced_mismatch.py` at be2f6cb on the views built at 35c48b1 gave the spreads below, with a copy of M5 merged into one instance as the case that must fail. It took 60 s with two ngspice runs at a time, about 110 s of one core, most of it the kit's subcircuit expansion.

| Device and view | Spread of VGS | Against the schematic |
|---|---|---|
| M5 (RF pair), schematic | 1.059 mV | |
| M5, reduced netlist | 1.077 mV | 1.017 |
| M5 merged into one instance | 1.825 mV | 1.724 |
| M1 (quad), schematic | 0.945 mV | |
| M1, reduced netlist | 0.911 mV | 0.965 |

## Sign-off

DRC, LVS and pex pass on both cells, and `make check-layout` passes, with the record that `make size` writes and with the second record of the tests, `tests/cases/shmixer_sizes_second.json`, which moves every size but the spiral's (for example coupling capacitors of 30 by 30 um, bleeders of w 10 um, l 0.3 um and 2 fingers, and an RF unit of w 32 um). The second record was checked with `signoff run signoff/mixer.toml --only drc,lvs,pex`, and the sized record with a whole `signoff run` in CI. LVS of `shmixer` runs through the kit's KLayout deck, which extracts each spiral as an inductor2 with its substrate terminal and orders its two ends by x. For that reason the right spiral's instance lists `cs_n` first. Every specification row but the area stands open in `signoff/pending` until its bench exists.
