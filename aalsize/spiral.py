"""Lumped model of the kit's inductor2 spiral, from the geometry that the SG13_dev PCell draws."""
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCY = 2.4e9
MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
TAN_EIGHTH = math.tan(math.pi / 8)

# Sheet resistances, thicknesses and the TopVia2 cut, typical values of IHP's "SG13G2 Process Specification"
# (open source, Rev. 1.2): RSTM2 and RSTM1 in section 2.13, RTV2 in section 2.14, TTM2 and TTM1 in section
# 2.16. The PEX stack libs.tech/parasitics/itf/sg13g2_typ.itf gives the same numbers (CONDUCTOR TopMetal2,
# TopMetal1, VIA TopVia2), and tests/test_spiral.py holds these constants to it.
TOPMETAL2_SHEET = 0.011
TOPMETAL2_THICKNESS = 3.0e-6
TOPMETAL1_SHEET = 0.018
TOPMETAL1_THICKNESS = 2.0e-6
TOPVIA2_CUT = 1.1

# Capacitances per um2 and per um from the typical style of libs.tech/magic/ihp-sg13g2-extract.tech
# (topmetal2: areacap, perimeter and sidewall of metal7; metal6 is TopMetal1). TopMetal2 over TopMetal1 is
# CATOPMET2 of the process specification, section 2.17.
TOPMETAL2_AREA = 3.233e-18
TOPMETAL2_FRINGE = 31.175e-18
TOPMETAL2_SIDEWALL = (227.323e-18, 1.893)
TOPMETAL1_AREA = 5.649e-18
TOPMETAL2_OVER_TOPMETAL1 = 13e-18

# The series resistance rises by TC1 of the kit's parasitic aluminium resistor, Rparasitic in
# libs.tech/ngspice/models/resistors_mod.lib (TC1=0.00353), from 27 C.
TEMPERATURE_COEFFICIENT = 3.53e-3
NOMINAL_TEMPERATURE = 27.0
TEMPERATURE_RANGE = (-55.0, 150.0)
# temperatures of the printed figures
TEMPERATURES = (27.0, 125.0)

# Bulk resistivity RSBLK, 50 ohm cm, process specification section 2.13.
SUBSTRATE_RESISTIVITY = 0.5
SILICON_PERMITTIVITY = 11.9

# Mohan's current-sheet coefficients for an octagon.
MOHAN = (1.07, 2.29, 0.0, 0.19)

# PCell limits (inductors_code.py, defineParamSpecs) and the PCell's own grids, in um.
MINIMUM_WIDTH = 2.0
MINIMUM_SPACE = 2.1
GRID = 0.01
PCELL_GRID = 0.005
PCELL_EPSILON = 0.001
LEAD = 31.0
KEEP_OUT = 30.0
# A spiral this large is taken for a value given in metres or without its unit.
LARGEST_OUTER = 1000.0

TARGET = 10e-9


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    """The spiral as drawn, lengths in um."""
    w: float
    s: float
    d: float
    turns: int
    pitch: float
    inner: float
    outer: float
    topmetal2_length: float
    topmetal1_length: float
    via_arrays: int
    vias_per_array: int
    box_width: float
    box_height: float

    @property
    def mean(self):
        return (self.outer + self.inner) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self):
        return self.topmetal2_length + self.topmetal1_length

    @property
    def box(self):
        return max(self.box_width, self.box_height)

    def centre_diameters(self):
        return [self.d + self.w + 2 * turn * self.pitch for turn in range(self.turns)]


@dataclass(frozen=True)
class Elements:
    """The pi model's element values in SI units. Oxide and substrate values are per end."""
    inductance: float
    resistance: float
    winding: float
    oxide: float
    substrate_resistance: float
    substrate_capacitance: float
    temperature: float = NOMINAL_TEMPERATURE


@dataclass(frozen=True)
class Figures:
    inductance: float
    resistance: float
    quality: float
    box: float


def grid_fix(value):
    return math.floor(value / PCELL_GRID + PCELL_EPSILON) * PCELL_GRID


def minimum_inner(w, s, nr_r):
    """The smallest inner size d in um that the PCell draws as asked (it widens any smaller d to this)."""
    if nr_r == 1:
        return grid_fix((s + 2 * w) * (1 + math.sqrt(2)) / 2 + 2 * GRID) * 2
    cross = grid_fix(w / math.sqrt(2) + s / 2) + grid_fix(s * 0.4143)
    if nr_r == 2:
        return grid_fix((cross + 0.02 + w) * 2 * (1 + math.sqrt(2)) + 0.01)
    return grid_fix((cross * 2 + 2 * s + 4 * w) * (1 + math.sqrt(2)))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SpiralError(f"inductor2 parameter {name}={value!r} is not a length in um")
    return float(value)


def _celsius(temperature):
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise SpiralError(f"inductor2 temperature {temperature!r} is not a temperature in C")
    lowest, highest = TEMPERATURE_RANGE
    if not lowest <= temperature <= highest:
        raise SpiralError(f"inductor2 temperature {temperature:g} C is outside {lowest:g} to {highest:g} C")
    return float(temperature)


def resistance_factor(temperature):
    """Factor on the series resistance at the temperature in C over its value at 27 C."""
    return 1 + TEMPERATURE_COEFFICIENT * (_celsius(temperature) - NOMINAL_TEMPERATURE)


def geometry(w, s, d, nr_r):
    """The drawn spiral for PCell parameters w, s, d in um and nr_r turns."""
    w, s, d = (_number(name, value) for name, value in (("w", w), ("s", s), ("d", d)))
    if isinstance(nr_r, bool) or not isinstance(nr_r, numbers.Integral):
        raise SpiralError(f"inductor2 parameter nr_r={nr_r!r} is not a whole number of turns")
    turns = int(nr_r)
    # the PCell snaps w and d to 10 nm and s to 5 nm, downwards
    w = grid_fix(w / 2) * 2
    d = grid_fix(d / 2) * 2
    s = grid_fix(s)
    if w < MINIMUM_WIDTH:
        raise SpiralError(f"inductor2 w={w}u is under the PCell's minimum of {MINIMUM_WIDTH}u")
    if s < MINIMUM_SPACE:
        raise SpiralError(f"inductor2 s={s}u is under the PCell's minimum of {MINIMUM_SPACE}u")
    if turns < 1:
        raise SpiralError(f"inductor2 nr_r={turns} is under the PCell's minimum of 1")
    smallest = minimum_inner(w, s, turns)
    if d < smallest - 1e-9:
        raise SpiralError(f"inductor2 d={d:.2f}u is under the PCell's minimum of {smallest:.2f}u for w={w}u, s={s}u, nr_r={turns}")
    # each turn steps out by w + s and one more grid step
    pitch = w + s + GRID
    outer = d + 2 * (turns - 1) * pitch + 2 * w
    if outer > LARGEST_OUTER:
        raise SpiralError(f"inductor2 with w={w}u s={s}u d={d}u nr_r={turns} is {outer:.0f} um across, which is no spiral of this block")
    perimeter = 8 * TAN_EIGHTH
    topmetal2 = sum(perimeter * (d + w + 2 * turn * pitch) for turn in range(turns))
    if turns == 1:
        # one turn brings its leads out on TopMetal2 and has no underpass
        topmetal2 += 2 * (w + LEAD)
        topmetal1, arrays, cuts = 0.0, 0, 0
    else:
        cross = grid_fix(w / math.sqrt(2) + s / 2)
        via_offset = cross + grid_fix(s * 0.4143) + 2 * GRID
        crossover = 2 * (via_offset + w) + (w + s) * (math.sqrt(2) - 1)
        leads = 2 * (turns * w + (turns - 1) * s + LEAD)
        topmetal1 = leads + (turns - 1) * crossover
        # between its vias each crossover carries one of the two crossing paths on TopMetal1
        topmetal2 -= (turns - 1) * 2 * via_offset
        # one via array at each lead and two at each crossover, Python's round as in the PCell
        arrays = 2 * turns
        cuts = round((w + 0.06) / 1.96 - 0.5) ** 2
    # the IND marker keeps KEEP_OUT around the winding and the leads reach 1 um below it
    marker = d + 2 * turns * pitch - 2 * s + 2 * KEEP_OUT
    return Geometry(w=w, s=s, d=d, turns=turns, pitch=pitch, inner=d, outer=outer,
                    topmetal2_length=topmetal2, topmetal1_length=topmetal1, via_arrays=arrays, vias_per_array=cuts,
                    box_width=marker, box_height=marker + 1.0)


def mohan(shape):
    """Inductance in H of the octagonal spiral from Mohan's current-sheet expression."""
    c1, c2, c3, c4 = MOHAN
    rho = shape.fill
    return MU0 * shape.turns ** 2 * shape.mean * 1e-6 * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)


def bar_self_inductance(length, width, thickness):
    """Greenhouse's self-inductance of a straight rectangular bar, all lengths in m."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def filament_mutual(starts, ends, points=64):
    """Mutual inductance in H between every pair of straight filaments, by the Neumann integral.

    The inner integral along the second filament is closed-form, the outer one Gauss-Legendre.
    """
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    vectors = ends - starts
    lengths = np.linalg.norm(vectors, axis=1)
    units = vectors / lengths[:, None]
    nodes, weights = np.polynomial.legendre.leggauss(points)
    fractions = (nodes + 1) / 2
    mutual = np.empty((len(starts), len(starts)))
    for index in range(len(starts)):
        samples = starts[index] + fractions[:, None] * vectors[index]
        offsets = samples[:, None, :] - starts[None, :, :]
        along = np.einsum("pjk,jk->pj", offsets, units)
        across = np.sqrt(np.maximum(np.einsum("pjk,pjk->pj", offsets, offsets) - along ** 2, 0.0))
        across = np.maximum(across, 1e-15)
        inner = np.arcsinh((lengths[None, :] - along) / across) + np.arcsinh(along / across)
        outer = weights @ inner * lengths[index] / 2
        mutual[index] = MU0 / (4 * math.pi) * outer * (units @ units[index])
    return mutual


def greenhouse(shape, points=64):
    """Inductance in H as a segment sum after Greenhouse: every turn a closed octagon on its centre line,
    self terms of the bars plus the mutual terms of every pair of segments."""
    starts, ends = [], []
    for diameter in shape.centre_diameters():
        radius = diameter / 2 / math.cos(math.pi / 8) * 1e-6
        corners = [(radius * math.cos(math.pi / 8 + k * math.pi / 4), radius * math.sin(math.pi / 8 + k * math.pi / 4), 0.0)
                   for k in range(9)]
        starts += corners[:-1]
        ends += corners[1:]
    mutual = filament_mutual(starts, ends, points)
    np.fill_diagonal(mutual, 0.0)
    lengths = np.linalg.norm(np.subtract(ends, starts), axis=1)
    own = sum(bar_self_inductance(length, shape.w * 1e-6, TOPMETAL2_THICKNESS) for length in lengths)
    return own + mutual.sum()


def skin_depth(sheet, thickness, frequency):
    return math.sqrt(sheet * thickness / (math.pi * frequency * MU0))


def skin_factor(width, thickness, depth):
    """AC over DC resistance of a rectangular bar whose current keeps to a skin of the given depth on all four faces."""
    def shell(size):
        return 2 * depth * (1 - math.exp(-size / (2 * depth)))
    core = (width - shell(width)) * (thickness - shell(thickness))
    return width * thickness / (width * thickness - core)


def series_resistance(shape, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    """Series resistance in ohm at the frequency and the temperature in C. The skin factor keeps its 27 C value."""
    w = shape.w * 1e-6
    topmetal2 = skin_factor(w, TOPMETAL2_THICKNESS, skin_depth(TOPMETAL2_SHEET, TOPMETAL2_THICKNESS, frequency))
    topmetal1 = skin_factor(w, TOPMETAL1_THICKNESS, skin_depth(TOPMETAL1_SHEET, TOPMETAL1_THICKNESS, frequency))
    vias = shape.via_arrays * TOPVIA2_CUT / shape.vias_per_array if shape.via_arrays else 0.0
    return (TOPMETAL2_SHEET * shape.topmetal2_length / shape.w * topmetal2
            + TOPMETAL1_SHEET * shape.topmetal1_length / shape.w * topmetal1 + vias) * resistance_factor(temperature)


def oxide_capacitance(shape):
    """Capacitance in F from one end to the substrate: half the metal area, and the fringe of the winding's
    outer and inner edges, which no neighbouring turn screens."""
    edges = 8 * TAN_EIGHTH * (shape.outer + shape.inner)
    total = (TOPMETAL2_AREA * shape.topmetal2_length * shape.w + TOPMETAL2_FRINGE * edges
             + TOPMETAL1_AREA * shape.topmetal1_length * shape.w)
    return total / 2


def winding_capacitance(shape):
    """Capacitance in F across the ends, from the TopMetal1 crossings and the side walls between turns.

    In this symmetric winding the two neighbours of a gap belong to opposite halves of the path, so the gap
    between turns k and k + 1 carries (n - 1 - k)/n of the end voltage and counts with that fraction squared.
    """
    n = shape.turns
    sidewall, offset = TOPMETAL2_SIDEWALL
    per_length = sidewall / (shape.s + offset)
    gaps = sum(8 * TAN_EIGHTH * (shape.d + 2 * shape.w + shape.s + 2 * k * shape.pitch) * ((n - 1 - k) / n) ** 2
               for k in range(n - 1))
    # each lead passes under n - 1 turns, each crossover crosses once at 45 degrees
    crossings = (n - 1) * (2 + math.sqrt(2)) * shape.w ** 2
    return per_length * gaps + TOPMETAL2_OVER_TOPMETAL1 * crossings


def substrate_branch(shape):
    """Resistance and capacitance from one end's substrate node to the substrate terminal.

    The footprint spreads into the bulk like a disc of the same area on a half space (rho/4a), and each end
    takes half of it. R and C of one electrode in a uniform bulk share the time constant rho epsilon.
    """
    radius = math.sqrt(2 * (math.sqrt(2) - 1) * shape.outer ** 2 / math.pi) * 1e-6
    resistance = 2 * SUBSTRATE_RESISTIVITY / (4 * radius)
    capacitance = SUBSTRATE_RESISTIVITY * SILICON_PERMITTIVITY * EPSILON0 / resistance
    return resistance, capacitance


def elements(w, s, d, nr_r, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    shape = geometry(w, s, d, nr_r)
    substrate_resistance, substrate_capacitance = substrate_branch(shape)
    return Elements(inductance=mohan(shape), resistance=series_resistance(shape, frequency, temperature),
                    winding=winding_capacitance(shape), oxide=oxide_capacitance(shape),
                    substrate_resistance=substrate_resistance, substrate_capacitance=substrate_capacitance,
                    temperature=_celsius(temperature))


def substrate_capacitance(w, s, d, nr_r):
    """Capacitance in F from each end to the substrate, which an extraction with substrate=0 carries as wiring."""
    return oxide_capacitance(geometry(w, s, d, nr_r))


def impedance(values, frequency=FREQUENCY, substrate=1, temperature=None):
    """Impedance at the LA end with LB and the substrate terminal grounded.

    A temperature in C moves the series resistance to it from the temperature of the values. Without one the
    values stand as they are, so values from elements() at 125 C are not scaled twice.
    """
    omega = 2 * math.pi * frequency
    resistance = values.resistance
    if temperature is not None:
        resistance *= resistance_factor(temperature) / resistance_factor(values.temperature)
    admittance = 1 / (resistance + 1j * omega * values.inductance) + 1j * omega * values.winding
    if substrate:
        bulk = values.substrate_resistance / (1 + 1j * omega * values.substrate_resistance * values.substrate_capacitance)
        admittance += 1 / (1 / (1j * omega * values.oxide) + bulk)
    return 1 / admittance


def figures(w, s, d, nr_r, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    """Inductance, resistance and Q at the frequency and the temperature in C as the one-port at LA sees them,
    and the PCell's box."""
    z = impedance(elements(w, s, d, nr_r, frequency, temperature), frequency)
    return Figures(inductance=z.imag / (2 * math.pi * frequency), resistance=z.real, quality=z.imag / z.real,
                   box=geometry(w, s, d, nr_r).box)


def quality(w, s, d, nr_r, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    return figures(w, s, d, nr_r, frequency, temperature).quality


def smallest_inner(w, s, nr_r, target=TARGET, step=5.0):
    """The smallest inner size, in 0.1 um steps, that reaches the target inductance at FREQUENCY.

    None if the PCell's minimum inner size overshoots the target by more than 5 percent.
    """
    def short(d):
        return figures(w, s, d, nr_r).inductance - target

    lowest = math.ceil(minimum_inner(w, s, nr_r) * 10) / 10
    if mohan(geometry(w, s, lowest, nr_r)) > target or short(lowest) >= 0:
        return lowest if 0 <= short(lowest) <= 0.05 * target else None
    d = lowest
    while short(d + step) < 0:
        d += step
    # scipy and jinja2 load here only, so that KLayout's own Python can read the geometry
    from scipy.optimize import brentq
    return math.ceil(brentq(short, d, d + step, xtol=1e-3) * 10) / 10


# Per width, the turn counts around the smallest box that still reaches the target.
CANDIDATES = [(3.0, 2.1, 7), (3.0, 2.1, 8), (3.9, 2.1, 6), (3.9, 2.1, 7), (3.9, 2.1, 8), (5.0, 2.1, 6), (5.0, 2.1, 7),
              (6.0, 2.1, 6)]


def candidates(target=TARGET):
    """(w, s, d, nr_r) of each candidate sized to the target, with its figures."""
    found = []
    for w, s, nr_r in CANDIDATES:
        d = smallest_inner(w, s, nr_r, target)
        if d is not None:
            found.append(((w, s, d, nr_r), figures(w, s, d, nr_r)))
    return found


CHOSEN = (3.9, 2.1, 70.4, 8)


def write_model(path):
    kit = dict(frequency=FREQUENCY, mu0=MU0, epsilon0=EPSILON0, tan_eighth=TAN_EIGHTH,
               topmetal2_sheet=TOPMETAL2_SHEET, topmetal2_thickness=TOPMETAL2_THICKNESS,
               topmetal1_sheet=TOPMETAL1_SHEET, topmetal1_thickness=TOPMETAL1_THICKNESS, topvia2_cut=TOPVIA2_CUT,
               topmetal2_area=TOPMETAL2_AREA, topmetal2_fringe=TOPMETAL2_FRINGE,
               topmetal2_sidewall=TOPMETAL2_SIDEWALL[0], sidewall_offset=TOPMETAL2_SIDEWALL[1],
               topmetal1_area=TOPMETAL1_AREA, topmetal2_over_topmetal1=TOPMETAL2_OVER_TOPMETAL1,
               resistivity=SUBSTRATE_RESISTIVITY, permittivity=SILICON_PERMITTIVITY,
               mohan=MOHAN, minimum_width=MINIMUM_WIDTH, minimum_space=MINIMUM_SPACE, grid=GRID,
               pcell_grid=PCELL_GRID, pcell_epsilon=PCELL_EPSILON, lead=LEAD, largest_outer=LARGEST_OUTER,
               temperature_coefficient=TEMPERATURE_COEFFICIENT)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    from aalsize.netlist import render
    path.write_text(render("inductor2.spice.j2", **kit))
    return path


def table(rows):
    lines = ["| w (um) | s (um) | d (um) | nr_r | L (nH) | R (ohm) | Q | box (um) |",
             "|---|---|---|---|---|---|---|---|"]
    for (w, s, d, nr_r), found in rows:
        lines.append(f"| {w:g} | {s:g} | {d:g} | {nr_r} | {found.inductance * 1e9:.2f} | {found.resistance:.1f} "
                     f"| {found.quality:.1f} | {found.box:.1f} |")
    return "\n".join(lines)


def main():
    print(f"inductor2 candidates for {TARGET * 1e9:g} nH at {FREQUENCY / 1e9:g} GHz and {NOMINAL_TEMPERATURE:g} C, "
          f"one-port at LA")
    print(table(candidates()))
    w, s, d, nr_r = CHOSEN
    shape = geometry(*CHOSEN)
    values = elements(*CHOSEN)
    print(f"\nchosen w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}")
    print(f"  box {shape.box_width:.2f} x {shape.box_height:.2f} um, outer {shape.outer:.2f} um, "
          f"conductor {shape.length:.0f} um")
    for temperature in TEMPERATURES:
        found = figures(*CHOSEN, temperature=temperature)
        print(f"  at {temperature:g} C, L {found.inductance * 1e9:.2f} nH, R {found.resistance:.2f} ohm, "
              f"Q {found.quality:.2f} at {FREQUENCY / 1e9:g} GHz, "
              f"series R {series_resistance(shape, temperature=temperature):.2f} ohm")
    print(f"  series L {values.inductance * 1e9:.2f} nH (segment sum {greenhouse(shape) * 1e9:.2f} nH)")
    print(f"  across the ends {values.winding * 1e15:.1f} fF, each end {values.oxide * 1e15:.1f} fF oxide, "
          f"{values.substrate_resistance:.0f} ohm and {values.substrate_capacitance * 1e15:.1f} fF substrate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
