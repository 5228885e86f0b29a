# The inductor2 spiral model

The two tuning inductors Le of `shmixer` are drawn with the kit's inductor2 PCell, a symmetric octagonal spiral on TopMetal2 whose leads and crossovers run on TopMetal1 through TopVia2 arrays. No field solver is installed, so `aalsize/spiral.py` models the spiral as a lumped pi network computed from the geometry that the PCell draws. `templates/inductor2.spice.j2` gives the same network to ngspice as the subcircuit `inductor2`, with every element value a `.param` expression of the PCell parameters, so any geometry simulates. `python3 -m aalsize model` writes it to `build/models/inductor2.spice` for `spice.include`.

## Subcircuit

`XLE1 e_p cs_p vss inductor2 w=3.9u s=2.1u d=70.4u nr_r=8`

| Terminal | PCell pin | Description |
|---|---|---|
| la | LA | left end, the first terminal of the kit's LVS deck, which orders an inductor's ends by x |
| lb | LB | right end |
| sub | | substrate, the third terminal that the LVS deck extracts |

| Parameter | Unit | Description |
|---|---|---|
| w | m | conductor width, at least 2u |
| s | m | space between turns, at least 2.1u |
| d | m | inner size across flats, at least the PCell's minimum for w, s and nr_r |
| nr_r | | turns, a whole number of at least 1 |
| substrate | | 1 (default) keeps both substrate branches, 0 leaves them out |

The network is L and R in series between la and lb, the winding capacitance C_w across them, and at each end an oxide capacitance C_ox to an internal node that reaches sub through R_sub in parallel with C_sub. ngspice stops with an error on a geometry that the PCell would not draw as asked and on a missing or unreadable parameter. The model makes its inductance infinite for these, since a missing parameter takes the default 0 and a length without its unit reads as metres. The same geometries raise `SpiralError` in Python.

## Geometry

Each turn of the PCell is a regular octagon band of width w, and each turn steps out by the pitch p = w + s + 0.01 um (the PCell adds one grid step per turn). With n = nr_r the outer size across flats is d_out = d + 2(n - 1)p + 2w, the mean size d_avg = (d_out + d)/2 and the fill ratio rho = (d_out - d)/(d_out + d). The TopMetal2 length sums the centre-line perimeters 8 tan(22.5 deg)(d + w + 2kp) of the turns, less the stretch at each crossover that runs on TopMetal1. The TopMetal1 length is the two leads, n w + (n - 1)s + 31 um each, and the n - 1 crossovers. There are 2n TopVia2 arrays of round((w + 0.06 um)/1.96 um - 0.5) squared cuts each. The PCell's IND marker keeps 30 um around the winding and the leads reach 1 um below it, so the box is d_out + 60.02 um wide and 1 um taller. A single turn has TopMetal2 leads and no underpass.

## Inductance

The series inductance is Mohan's current-sheet expression for an octagon, L = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2) with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19. A segment sum after Greenhouse checks it. Every turn is a closed octagon on its centre line, each bar contributes Greenhouse's self-inductance of a rectangular bar, and every pair of bars contributes its mutual inductance from the Neumann integral. The two methods differ by 4.5 percent at the chosen geometry, and the test holds them within 10 percent. The leads' own loop inductance, about 0.08 nH, is left out.

## Resistance

R is the sum of the TopMetal2 and TopMetal1 lengths in squares times their sheet resistances, each multiplied by a skin-effect factor, and the TopVia2 arrays. The factor takes the current to flow in a skin of depth delta = sqrt(rho_metal/(pi f mu0)) on all four faces of the bar. Each face carries a layer 2 delta (1 - exp(-x/(2 delta))) deep for a side of length x, and the factor is the bar's area over the area that layer covers. At 2.4 GHz the skin depth is 1.87 um in TopMetal2 and 1.95 um in TopMetal1. The proximity effect between turns is not modelled.

R rises with temperature as R(T) = R(27 C)(1 + TC1 (T - 27 C)), where TC1 is the kit's first-order coefficient for aluminium, so R is about 35 percent higher at 125 C. The term scales the whole of R, TopVia2 arrays included. The skin-effect factor keeps its 27 C value, which overstates R at 125 C by about 2 percent, since the skin deepens as the metal warms.

In Python, `series_resistance`, `elements`, `impedance`, `figures` and `quality` take `temperature` in degrees Celsius, 27 by default. They raise `SpiralError` for a temperature that is not a finite number or lies outside -55 to 150 C. `impedance` without a temperature keeps the temperature at which `elements` computed its values, and with one it moves R from there. In the subcircuit R1 carries `tc1`, so the simulation's own temperature, set by `.temp` or `option temp=`, moves it. ngspice counts tc1 from tnom, which is 27 C unless the deck sets `option tnom`, and it does not check the range.

## Capacitances and substrate

C_ox at each end is half of the spiral's area capacitance to the substrate, TopMetal2 and TopMetal1, plus half the fringe capacitance of the winding's outer and inner edges, which no neighbouring turn screens. `spiral.substrate_capacitance(w, s, d, nr_r)` returns this value per end in farads. The project's own extraction sets `substrate=0` on both spirals and carries it as plain capacitors from each end to `vss`, so the schematic and the extracted netlist each count it once.

C_w adds the side-wall capacitance of the gaps between turns and the overlap of TopMetal1 under TopMetal2 where the leads and crossovers cross. In this symmetric winding the two sides of the gap between turns k and k + 1 lie on opposite halves of the path, so that gap sees (n - 1 - k)/n of the end voltage and counts with the square of that share.

The bulk under the spiral is taken as a disc of the outer octagon's area on a half space, whose spreading resistance is rho_bulk/(4a) for radius a. Each end takes half the footprint, so R_sub = rho_bulk/(2a). R and C of one electrode in a uniform bulk share the time constant rho_bulk eps_si, which sets C_sub.

## Kit values

| Quantity | Value | Source in the PDK |
|---|---|---|
| TopMetal2 sheet resistance RSTM2, thickness TTM2 | 11 mohm, 3.0 um | the SG13G2 Process Specification, Rev. 1.2, sections 2.13 and 2.16, and the kit's typical ITF stack, `libs.tech/parasitics/itf/sg13g2_typ.itf` |
| TopMetal1 sheet resistance RSTM1, thickness TTM1 | 18 mohm, 2.0 um | as above |
| TopVia2 resistance RTV2 | 1.1 ohm per cut | process specification, section 2.14 |
| TopMetal2 over TopMetal1 CATOPMET2 | 13 aF/um2 | process specification, section 2.17 |
| Bulk resistivity RSBLK | 50 ohm cm | process specification, section 2.13 |
| Temperature coefficient TC1 of aluminium | 3.53e-3 per K from 27 C | `libs.tech/ngspice/models/resistors_mod.lib`, parasitic resistor subcircuit Rparasitic, TC1=0.00353 |
| TopMetal2 to substrate | 3.233 aF/um2, 31.175 aF/um of edge | `libs.tech/magic/ihp-sg13g2-extract.tech`, typical style, metal7 |
| TopMetal2 side wall | 227.323/(s + 1.893 um) aF/um | as above |
| TopMetal1 to substrate | 5.649 aF/um2 | as above, metal6 |

## Figures at 2.4 GHz

L, R and Q are those of the one-port at la with lb and sub grounded, L = Im(Z)/omega, R = Re(Z) and Q = Im(Z)/Re(Z). They include the capacitances, so L and R lie above the series values. `spiral.figures()` and `spiral.quality()` give them, and a test holds them to an ngspice .ac of the written model within 1 percent at 27 C and at 125 C.

## Chosen geometry

`python3 -m aalsize.spiral` sizes each candidate to the smallest inner size, in 0.1 um steps, that reaches 10 nH at 2.4 GHz and 27 C. It prints the table below, made at 27 C, and the figures of the chosen geometry at 27 C and 125 C, which the table after it lists.

| w (um) | s (um) | d (um) | nr_r | L (nH) | R (ohm) | Q | box (um) |
|---|---|---|---|---|---|---|---|
| 3 | 2.1 | 92.5 | 7 | 10.01 | 38.6 | 3.9 | 220.8 |
| 3 | 2.1 | 71.7 | 8 | 10.02 | 41.3 | 3.7 | 210.3 |
| 3.9 | 2.1 | 121 | 6 | 10.01 | 21.5 | 7.0 | 249.9 |
| 3.9 | 2.1 | 91.8 | 7 | 10.00 | 22.0 | 6.9 | 232.7 |
| 3.9 | 2.1 | 70.4 | 8 | 10.11 | 23.0 | 6.6 | 223.4 |
| 5 | 2.1 | 121.6 | 6 | 10.00 | 20.3 | 7.4 | 263.7 |
| 5 | 2.1 | 90.9 | 7 | 10.01 | 20.9 | 7.2 | 247.2 |
| 6 | 2.1 | 121.4 | 6 | 10.01 | 17.3 | 8.7 | 275.5 |

The box column is the taller side. More turns on a smaller inner size give the smallest box until the PCell's minimum inner size stops them, which happens at eight turns for w of 3 to 4 um. At w = 3 um each via array has a single TopVia2 cut, and the sixteen cuts alone add 17.6 ohm, so Q falls under 4. From w = 3.86 um the PCell puts four cuts in each array. The chosen geometry is therefore w = 3.9u, s = 2.1u, d = 70.4u, nr_r = 8, the smallest box that keeps Q above 6 at 27 C.

| Figure | Value |
|---|---|
| L, R, Q at 2.4 GHz and 27 C | 10.11 nH, 22.96 ohm, 6.64 |
| L, R, Q at 2.4 GHz and 125 C | 10.08 nH, 29.86 ohm, 5.09 |
| Series L (segment sum) | 8.95 nH (8.56 nH) |
| Series R at 27 C, 125 C | 15.53 ohm, 20.90 ohm |
| C_w | 44.8 fF |
| C_ox per end | 34.27 fF |
| R_sub, C_sub per end | 3.00 kohm, 17.6 fF |
| Outer size, conductor length | 162.34 um, 3311 um |
| Box | 222.36 um by 223.36 um |

Two boxes side by side are 444.7 um wide, so with a core of about 470 um by 100 um below them the block fits within about 470 um by 325 um, near 0.15 mm2.
