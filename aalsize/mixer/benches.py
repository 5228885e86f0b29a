"""The sizing's own benches of shmixer on the schematic: conversion, LO ratio, two-tone IIP3, .ac of the tank,
device points."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from aalsize import mismatch, ngspice, spec as specification, spiral
from aalsize.measure import spectrum, twotone as intermodulation
from aalsize.mixer import core
from aalsize.netlist import render

STEP = 10e-12
# Shortest settling and window of each transient. Each is lengthened to a whole number of periods of the
# grid of the tones that the bench drives.
CONV_SETTLE, CONV_WINDOW = 100e-9, 100e-9
# The LO-ratio transient of the 0.5 um quad, whose coupling capacitors are larger, read up to 1.1 dB high after
# 40 ns at tt, 125 C and 1.08 V, and within 0.01 dB of a 120 ns settling after 100 ns.
RATIO_SETTLE, RATIO_WINDOW = 100e-9, 20e-9
# a plan whose grid period is longer than this many IF periods is refused
GRID_IF_PERIODS = 4
# The two-tone window is one grid period of the LO and both tones, and its settling need not be whole.
TWOTONE_SETTLE = 100e-9
# a two-tone plan whose grid period is longer than this many periods of its tone spacing is refused
GRID_SPACING_PERIODS = 4
TWOTONE_SAVES = ("v(if_p)", "v(if_n)", "i(vdd)")
# integrator gain of the ideal common-mode servo, in A/V into 1 pF
SERVO_GAIN = 100e-6
AC_POINTS = 451
AC_START, AC_STOP = 0.5e9, 5e9
# a short in place of each spiral for the Le-shorted variant
SHORT_OHM = 1e-3


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan:
    f_lo: float
    f_rf: float
    f_if: float
    lo_emf: float
    rf_emf: float
    source_ohm: float
    load_ohm: float

    @property
    def conversion_grid(self):
        """Grid period of the conversion transient, which drives the LO and the RF."""
        return grid_period((self.f_lo, self.f_rf, self.f_if))

    @property
    def ratio_grid(self):
        """Grid period of the LO-distortion transient, which drives the LO alone."""
        return grid_period((self.f_lo,))

    def conversion_times(self):
        """Settling and window of the conversion transient."""
        return whole(CONV_SETTLE, self.conversion_grid), whole(CONV_WINDOW, self.conversion_grid)

    def ratio_times(self):
        """Settling and window of the LO-distortion transient."""
        return whole(RATIO_SETTLE, self.ratio_grid), whole(RATIO_WINDOW, self.ratio_grid)


def grid_period(frequencies):
    """The reciprocal of the greatest common divisor of the frequencies, each a whole number of hertz."""
    hertz = []
    for frequency in frequencies:
        count = round(frequency)
        if count < 1 or abs(frequency - count) > 1e-6:
            raise BenchError(f"{frequency:.10g} Hz is not a whole number of hertz, so the plan has no grid")
        hertz.append(count)
    return 1 / math.gcd(*hertz)


def whole(shortest, period):
    """The shortest whole number of periods that lasts at least shortest."""
    return max(1, math.ceil(shortest / period * (1 - 1e-9))) * period


def plan(spec):
    """The stimulus of the specification's LO and RF plans, EMFs as peak volts."""
    try:
        values = spec["plan"]
        f_lo, f_rf, f_if = (float(values[key]) for key in ("f_lo_hz", "f_rf_hz", "f_if_hz"))
        source, load = float(values["source_ohm"]), float(values["if_load_ohm"])
        lo_dbm, rf_dbm = float(values["lo_dbm"]), float(values["rf_dbm"])
    except KeyError as error:
        raise BenchError(f"the specification has no plan.{error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise BenchError(f"a plan value is not a number: {error}") from None
    refusal = specification.plan_refusal({"f_lo_hz": f_lo, "f_rf_hz": f_rf, "f_if_hz": f_if, "source_ohm": source,
                                          "if_load_ohm": load, "lo_dbm": lo_dbm, "rf_dbm": rf_dbm})
    if refusal:
        raise BenchError(refusal)
    found = Plan(f_lo, f_rf, f_if, emf(lo_dbm, source), emf(rf_dbm, source), source, load)
    periods = found.conversion_grid * f_if
    if periods > GRID_IF_PERIODS * (1 + 1e-9):
        raise BenchError(f"the plan's grid period is {found.conversion_grid:.6g} s, {periods:.6g} IF periods, longer "
                         f"than the {GRID_IF_PERIODS} IF periods that a window may take")
    return found


def twotone_plan(spec, power_dbm=None):
    """The two RF tones of the specification's two-tone plan and the available power of each, which is the
    plan's unless power_dbm is given."""
    try:
        values = spec["plan"]
        tones = values["twotone_hz"]
        power = values["twotone_dbm"] if power_dbm is None else power_dbm
        f_lo, lo_dbm = float(values["f_lo_hz"]), float(values["lo_dbm"])
    except KeyError as error:
        raise BenchError(f"the specification has no plan.{error.args[0]}") from None
    try:
        if isinstance(tones, str) or len(tones) != 2:
            raise ValueError(f"plan.twotone_hz is {tones!r}, not two tones")
        tones = tuple(float(tone) for tone in tones)
        power = float(power)
    except (TypeError, ValueError) as error:
        raise BenchError(f"a two-tone value is not a number: {error}") from None
    if not all(math.isfinite(value) for value in (*tones, power)):
        raise BenchError(f"a two-tone value is not finite: tones {tones}, {power!r} dBm")
    refusal = specification.twotone_refusal({"twotone_hz": tones, "twotone_dbm": power, "f_lo_hz": f_lo,
                                             "lo_dbm": lo_dbm})
    if refusal:
        raise BenchError(refusal)
    return tones, power


def twotone_times(f_lo, tones):
    """Settling and window of the two-tone transient. The window is one grid period of the LO and both tones."""
    span = grid_period((f_lo, *tones))
    spacing = abs(tones[1] - tones[0])
    if span * spacing > GRID_SPACING_PERIODS * (1 + 1e-9):
        raise BenchError(f"the two-tone grid period is {span:.6g} s, {span * spacing:.6g} periods of the tone spacing, "
                         f"longer than the {GRID_SPACING_PERIODS} that a window may take")
    return TWOTONE_SETTLE, span


def _scale(lo_scale):
    try:
        lo_scale = float(lo_scale)
    except (TypeError, ValueError):
        raise BenchError(f"the LO scale is {lo_scale!r}, not a number") from None
    if not math.isfinite(lo_scale) or lo_scale <= 0:
        raise BenchError(f"the LO scale is {lo_scale!r}, not a finite number above zero")
    return lo_scale


def emf(dbm, source_ohm):
    """Peak open-circuit voltage of a source with this available power, P = V^2 / (8 R)."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def lo_phases(error_degrees=0.0):
    """Sine phases of the four LO sources, lo_180 moved by the error."""
    return {"lo_0": 90.0, "lo_90": 180.0, "lo_180": 270.0 + error_degrees, "lo_270": 360.0}


def shorted_top(path):
    """shmixer with a short in place of each spiral, the Le-shorted bench variant."""
    lines = ["* shmixer with Le shorted, a bench variant written by aalsize.mixer.benches",
             f".subckt shmixer_le_shorted {' '.join(core.TOP_PORTS)}",
             f"Xcore {' '.join(core.CORE_PORTS)} shmixer_core"]
    for index, (left, right) in enumerate(core.SPIRAL_ENDS, 1):
        lines.append(f"RLE{index} {left} {right} {SHORT_OHM}")
    lines += [".ends shmixer_le_shorted", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


@dataclass(frozen=True)
class Netlists:
    """The files a bench includes: the spiral model, the cells, and the Le-shorted variant if there is one.

    An extracted view has neither the schematic's device names nor its internal gate nets, so its benches
    read no headroom. Its transients solve with KLU, which factored the reduced netlist's matrix in a third of
    the time of ngspice's default solver at tt and gave the same gain and LO ratio within 0.001 dB.
    """
    model: Path
    cells: tuple
    shorted: Path = None
    extracted: bool = False


def prepare(folder, sizes_path, spec):
    """Schematic netlists, the Le-shorted variant and the spiral model for the benches, in folder."""
    from aalsize.mixer import netlist
    folder = Path(folder)
    cells = tuple(path.resolve() for path in netlist.write(folder, sizes_path, spec))
    return Netlists(spiral.write_model(folder / "inductor2.spice").resolve(), cells,
                    shorted_top(folder / "shmixer_le_shorted.spice").resolve())


def extracted(folder, own):
    """The benches' view of the own extracted netlist of shmixer, which holds the core and the top cell."""
    own = Path(own)
    if not own.is_file():
        raise BenchError(f"no extracted netlist at {own}; make extract writes it")
    return Netlists(spiral.write_model(Path(folder) / "inductor2.spice").resolve(), (own.resolve(),), extracted=True)


def _saves(devices, headroom=True):
    nets = ["v(if_p)", "v(if_n)", "v(vb_bleed)", "i(vdd)", "v(xdut.e_p)", "v(xdut.e_n)", "v(xdut.cs_p)", "v(xdut.cs_n)",
            "i(l.xdut.xle1.l1)"]
    if headroom:
        nets.append("v(xdut.xcore.g_lo_0)")
        nets += [f"@n.xdut.xcore.{name.lower()}.n{model}[vdss]" for name, model in devices]
    return nets


HEADROOM_DEVICES = (("XM1_1", "sg13_lv_nmos"), ("XM5_1", "sg13_lv_nmos"), ("XMB1_1", "sg13_lv_pmos"))


def _tran(spec, corner, bias, folder, netlists, title, rf_tones, error_degrees, stop, saves, shorted=False,
          lo_scale=1.0, lo_levels=None, seed=None, passives=True, kit=ngspice.KIT):
    """One transient of the mixer. rf_tones lists (frequency, EMF of one leg) of each RF tone, lo_scale
    multiplies the EMF of every LO phase and lo_levels that of the phases it names, and a seed draws that
    mismatch sample, of the passives too unless passives is False."""
    stimulus = plan(spec)
    lo_scale = _scale(lo_scale)
    if shorted and netlists.shorted is None:
        raise BenchError("these netlists have no Le-shorted variant")
    includes = (netlists.cells[0], netlists.shorted) if shorted else netlists.cells
    tones = [{"frequency": f"{frequency:.10g}", "half": f"{half:.6g}"} for frequency, half in rf_tones]
    levels = lo_levels or {}
    unknown = set(levels) - set(lo_phases())
    if unknown:
        raise BenchError(f"no LO phase {', '.join(sorted(unknown))}")
    emfs = {name: f"{stimulus.lo_emf * lo_scale * _scale(levels.get(name, 1.0)):.6g}" for name in lo_phases()}
    deck = render("benches/mixer_tran.spice.j2", title=title, corner=corner,
                  libraries=mismatch.libraries(corner, seed, passives),
                  model=netlists.model, includes=includes, cell="shmixer_le_shorted" if shorted else "shmixer",
                  lo_phases=lo_phases(error_degrees), lo_emfs=emfs,
                  f_lo=f"{stimulus.f_lo:.10g}", rf_tones=tones, source_ohm=stimulus.source_ohm,
                  load_ohm=stimulus.load_ohm, vb_lo=f"{bias['vb_lo']:.6g}",
                  vb_rf=f"{bias['vb_rf']:.6g}", if_target=f"{bias['if_target']:.6g}", servo_gain=SERVO_GAIN,
                  saves=list(saves), step=f"{STEP:.6g}", stop=f"{stop:.10g}", klu=netlists.extracted)
    raw_path, = ngspice.run(deck, folder, ["bench.raw"], kit)
    raw = RawRead(str(raw_path), verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}

    def trace(name):
        key = name.lower()
        for candidate in (key, f"v({key})", f"i({key})"):
            if candidate in names:
                return np.asarray(raw.get_trace(names[candidate]).get_wave(), dtype=float)
        raise BenchError(f"{name} is missing from {raw_path}")
    return np.abs(trace("time")), trace, stimulus


def conv(spec, corner, bias, folder, netlists, lo_scale=1.0, seed=None, passives=True, kit=ngspice.KIT):
    """Conversion transient: gain, supply current, IF level, residues, node minima, and the headroom of a
    schematic view. lo_scale multiplies the LO EMF of all four phases, and a seed draws that mismatch sample, of
    the passives too unless passives is False."""
    stimulus = plan(spec)
    settle, span = stimulus.conversion_times()
    time, trace, stimulus = _tran(spec, corner, bias, folder, netlists, "conversion",
                                  [(stimulus.f_rf, stimulus.rf_emf / 2)], 0.0, settle + span,
                                  _saves(HEADROOM_DEVICES, not netlists.extracted), lo_scale=lo_scale, seed=seed,
                                  passives=passives, kit=kit)
    start, stop = settle, settle + span
    window = time >= start
    differential = trace("v(if_p)") - trace("v(if_n)")
    intermediate, first, second = spectrum.tones(time, differential, (stimulus.f_if, stimulus.f_lo, 2 * stimulus.f_lo),
                                                 start, stop)
    supply = -trace("i(vdd)")
    found = {
        "cg_db": 20 * math.log10(abs(intermediate) / stimulus.rf_emf),
        "if_amplitude_v": float(abs(intermediate)),
        "idd_ma": 1e3 * float(np.trapezoid(supply[window], time[window]) / (stop - start)),
        "vif_dc_v": float(np.mean((trace("v(if_p)") + trace("v(if_n)"))[window]) / 2),
        "flo_if_dbc": 20 * math.log10(abs(first) / abs(intermediate)),
        "f2lo_if_dbc": 20 * math.log10(abs(second) / abs(intermediate)),
        "vb_bleed_v": float(np.mean(trace("v(vb_bleed)")[window])),
        "e_min_v": float(trace("v(xdut.e_p)")[window].min()),
        "cs_min_v": float(trace("v(xdut.cs_p)")[window].min()),
    }
    # the current through the spiral from e_p into the RF pair's common source
    tail = np.abs(trace("i(l.xdut.xle1.l1)"))
    _, tail_second = spectrum.tones(time, tail, (stimulus.f_lo, 2 * stimulus.f_lo), start, stop)
    found["modulation"] = float(abs(tail_second) / np.mean(tail[window]))
    if netlists.extracted:
        return found
    e_p, cs_p, if_p = trace("v(xdut.e_p)"), trace("v(xdut.cs_p)"), trace("v(if_p)")
    margins = {
        "quad": e_p - trace("@n.xdut.xcore.xm1_1.nsg13_lv_nmos[vdss]"),
        "rf": if_p - cs_p - trace("@n.xdut.xcore.xm5_1.nsg13_lv_nmos[vdss]"),
        "bleeder": corner.vdd - if_p - np.abs(trace("@n.xdut.xcore.xmb1_1.nsg13_lv_pmos[vdss]")),
    }
    for name, margin in margins.items():
        found[f"{name}_vds_margin_v"] = float(margin[window].min())
    # the quad as a switch, judged at the peaks of lo_0 on its own gate
    gate = trace("v(xdut.xcore.g_lo_0)")[window]
    peaks = np.flatnonzero((gate[1:-1] > gate[:-2]) & (gate[1:-1] >= gate[2:])) + 1
    if len(peaks) == 0:
        raise BenchError(f"no LO peak on g_lo_0 in {folder}")
    found["quad_peak_gate_v"] = float(np.mean(gate[peaks]))
    found["gate_amplitude_v"] = float((gate.max() - gate.min()) / 2)
    found["quad_peak_vds_v"] = float(np.mean(e_p[window][peaks]))
    return found


def ratio(spec, corner, bias, folder, netlists, error_degrees, shorted=False, lo_scale=1.0, lo_levels=None,
          seed=None, passives=True, kit=ngspice.KIT):
    """f_LO over 2f_LO in v(cs_p) - v(cs_n) in dBc, RF off, lo_180 moved by error_degrees, the LO EMF of all
    four phases multiplied by lo_scale and of the phases that lo_levels names by their factor, with the mismatch
    sample of a seed if one is given."""
    stimulus = plan(spec)
    settle, span = stimulus.ratio_times()
    time, trace, stimulus = _tran(spec, corner, bias, folder, netlists, "LO ratio", [(stimulus.f_rf, 0.0)],
                                  error_degrees, settle + span, _saves(HEADROOM_DEVICES, not netlists.extracted),
                                  shorted=shorted, lo_scale=lo_scale, lo_levels=lo_levels, seed=seed,
                                  passives=passives, kit=kit)
    common = trace("v(xdut.cs_p)") - trace("v(xdut.cs_n)")
    first, second = spectrum.tones(time, common, (stimulus.f_lo, 2 * stimulus.f_lo), settle, settle + span)
    return 20 * math.log10(abs(first) / abs(second))


def twotone(spec, corner, bias, folder, netlists, power_dbm=None, lo_scale=1.0, kit=ngspice.KIT):
    """Two-tone transient: IIP3, both IF fundamentals and third-order products as aalsize.measure.twotone gives
    them, and the mean supply current.

    Each tone comes from the RF source at power_dbm available, the plan's unless given, and lo_scale multiplies
    the LO EMF of all four phases.
    """
    stimulus = plan(spec)
    tones, power = twotone_plan(spec, power_dbm)
    settle, span = twotone_times(stimulus.f_lo, tones)
    start, stop = settle, settle + span
    half = emf(power, stimulus.source_ohm) / 2
    time, trace, _ = _tran(spec, corner, bias, folder, netlists, "two-tone", [(tone, half) for tone in tones], 0.0,
                           stop, TWOTONE_SAVES, lo_scale=lo_scale, kit=kit)
    differential = trace("v(if_p)") - trace("v(if_n)")
    found = intermodulation.measure(time, differential, tones, stimulus.f_lo, start, stop, power)
    window = time >= start
    supply = -trace("i(vdd)")
    found["idd_ma"] = 1e3 * float(np.trapezoid(supply[window], time[window]) / (stop - start))
    found["power_dbm"] = power
    return found


def ac(spec, corner, bias, folder, netlists, kit=ngspice.KIT):
    """Current gain from the quad's drains into the spirals, with the LO off and the quad biased at its
    LO-on mean current: peak frequency and gain, and the gain at f_LO and 2f_LO."""
    stimulus = plan(spec)
    deck = render("benches/mixer_ac.spice.j2", corner=corner, model=netlists.model, includes=netlists.cells,
                  source_ohm=stimulus.source_ohm, load_ohm=stimulus.load_ohm,
                  vb_lo=f"{bias['vb_lo_dc']:.6g}", vb_rf=f"{bias['vb_rf']:.6g}", if_target=f"{bias['if_target']:.6g}",
                  servo_gain=SERVO_GAIN, points=AC_POINTS, start=f"{AC_START:.6g}", stop=f"{AC_STOP:.6g}",
                  spiral="l.xdut.xle1.l1")
    raw_path, = ngspice.run(deck, folder, ["ac.raw"], kit)
    raw = RawRead(str(raw_path), verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    frequency = np.abs(np.asarray(raw.get_trace(names["frequency"]).get_wave()))
    key = next((name for name in names if "xle1.l1" in name), None)
    if key is None:
        raise BenchError(f"the spiral current is missing from {raw_path}")
    gain = np.abs(np.asarray(raw.get_trace(names[key]).get_wave()))
    peak = int(np.argmax(gain))
    if peak in (0, len(gain) - 1):
        raise BenchError(f"the current gain peaks at the edge of the sweep, {frequency[peak]:g} Hz, in {folder}")
    return {"peak_hz": float(frequency[peak]), "gain_peak": float(gain[peak]),
            "gain_2flo": float(np.interp(2 * stimulus.f_lo, frequency, gain)),
            "gain_flo": float(np.interp(stimulus.f_lo, frequency, gain)),
            "idd_ma": abs(_value(ngspice.printed(folder), "idd", folder)) * 1e3}


def _value(printed, name, folder):
    if name not in printed:
        raise BenchError(f"{name} is missing from {Path(folder) / 'ngspice.log'}")
    return printed[name]


def devices(corner, points, folder, kit=ngspice.KIT):
    """Operating-point values of one unit of each named device at its bias.

    points maps a name to (model, w, l, ng, vgs, vds, vsb) with magnitudes; returns {name: {value: number}}.
    """
    deck = render("benches/devices_op.spice.j2", corner=corner, points=points)
    ngspice.run(deck, folder, [], kit)
    printed = ngspice.printed(folder)
    found = {}
    for name, point in points.items():
        values = {}
        for quantity in ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "cgg"):
            values[quantity] = _value(printed, f"@n.x{name.lower()}.n{point[0]}[{quantity}]", folder)
        found[name] = values
    return found
