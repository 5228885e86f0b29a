"""Sizing of shmixer from the transistor tables, with the LO applied at every CI corner."""
import cmath
import functools
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from aalsize import corners as corner_rows, mismatch, progress, spiral, tables
from aalsize.mixer import area, benches, core, sizes as record, window
from aalsize.mixer.goals import (BIAS_CELL_ROOM, IF_SHARE, SizingError, failures, held_goals, judge,
                                 limit as goals_limit, mismatch_bound, missed, target as target_of, targets)
from aalsize.spec import ROOT

FOLDER = ROOT / "build" / "sizes"
# every device has four units, the placement patterns of aalsize.mixer.core
UNITS = 4
# Each device is drawn with fingers of exactly one of the tables' finger widths and looked up at it. The quad's
# length and its overdrive against the threshold at tt are the choice of the specification's area study (make
# area), which runs them over mismatch.
QUAD_FINGER = 2.0
RF_LENGTH, RF_FINGER = 0.13, 5.0
BLEEDER_LENGTH, BLEEDER_FINGER = 1.0, 5.0
# The core current with the LO applied at tt, from which the devices are sized, and from which each corner's
# bias starts before the transient steering.
CORE_CURRENT = 1.7e-3
STEERING_ROUNDS = 3
BIAS_STEP = 0.02
# the bias is raised for the gain or the modulation only while the LO ratio lies this far below its target
RATIO_ROOM = 1.0
# the LO amplitude on the gate in the conversion transient at tt keeps within this share of the prediction
GATE_AMPLITUDE_BAND = 0.05
# mean of e_p at tt, set through vb_rf
DRAIN_LEVEL = 0.30
RF_GMID = 22.0
LOAD_OHM = 8000.0
BLEEDER_GMID = 8.0
# the servo's gate must stay this far above vss at the weakest corner
BLEEDER_GATE_FLOOR = 0.15
# the 2f_LO amplitude into the RF pair's common source stays below this share of its mean
MODULATION_BOUND = 0.9
# The quad at the LO peak may lose this share of its current at a VDS of 0.5 V.
QUAD_LOSS_BOUND = 0.35
SWITCH_VDS = 0.5
# The LO input is not matched. Each gate's coupling capacitor is this many times the gate net's capacitance,
# and its bias resistor gives the gate network a time constant of this many LO periods, so that a step of
# vb_lo settles within a few LO periods.
LO_COUPLING_RATIO = 10.0
LO_BIAS_PERIODS = 2.0
LO_BIAS_WIDTH = 0.5
RF_COUPLING_RATIO = 4.0
RF_BIAS_OHM = 2000.0
# The IF capacitor's differential pole, low enough to take a mismatch sample's 2f_LO residue at the IF 1 dB
# inside its limit and above the 100 MHz that the plan sets.
IF_POLE_HZ = 105e6
# Wiring on e_p and cs_p that the layout adds, from the own extraction of the layout drawn from these sizes,
# less the spirals' substrate capacitance that the spiral model already carries.
WIRING_E, WIRING_CS = 48e-15, 97e-15
# Wiring on each LO gate net, from the own extraction: 39 to 46 fF, of which 14 fF couple the gate tracks of
# the two antiphase devices and count twice.
WIRING_LO_GATE = 55e-15
# tuning-inductor candidates (w, s, nr_r, target L), the inner size found for the target
SPIRALS = ((3.9, 2.1, 6, 5e-9), (3.9, 2.1, 7, 7.5e-9), (3.9, 2.1, 8, 10e-9))
# cap_cmim per area and per edge at the typical corner (cornerCAP.lib and capacitors_mod.lib)
CMIM_AREA, CMIM_EDGE = 1.5e-15, 40e-18
CMIM_LARGEST = 8e-12
SAMPLES = 128
# lo_180's phase errors of the mismatch runs, in degrees
SAMPLED_ERRORS = (2.0, -2.0, 0.0)
PEAK_POINTS = 121


def cmim_capacitance(side):
    return CMIM_AREA * side * side + CMIM_EDGE * 4 * side


def cmim_side(capacitance):
    """The side in um of a square cap_cmim of this capacitance at the typical corner."""
    if not 0 < capacitance <= CMIM_LARGEST:
        raise SizingError(f"a cap_cmim of {capacitance * 1e15:.1f} fF is outside the kit's range up to 8 pF")
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    return max(round(side, 2), record.CMIM_SIDE)


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}

    def __call__(self, device, process):
        if (device, process) not in self.loaded:
            self.loaded[(device, process)] = tables.load(device, process, self.folder)
        return self.loaded[(device, process)]


def quad_currents(table, temp, width, bias, amplitude, drain, swing=0.0, phase=0.0, *, length):
    """One side's current over an LO period from the table, M1 at the LO phase and M2 opposite, of gate length
    length.

    drain is the mean of e_p and swing the 2f_LO amplitude on it, falling as the current peaks.
    Returns the mean and the 2f_LO amplitude of the side's current.
    """
    x = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    # a swing past the table's floor is read at the floor, where the quad is deep in triode
    floor = table.axes[tables.GRID.index("vds")][0]
    vds = np.maximum(drain - swing * np.cos(2 * x + phase), floor)
    gates = (bias + amplitude * np.cos(x), bias - amplitude * np.cos(x))
    grid_vds = np.unique(np.round(vds, 3))
    lookup = {value: table.curves(temp, length, value, finger=QUAD_FINGER)[1]["id_w"] for value in grid_vds}
    vgs_axis = table.axes[tables.GRID.index("vgs")]
    current = np.zeros(SAMPLES)
    for index in range(SAMPLES):
        curve = lookup[round(float(vds[index]), 3)]
        for gate in gates:
            value = float(gate[index])
            if value > vgs_axis[-1]:
                raise SizingError(f"the quad's gate reaches {value:.3f} V, above the table")
            # a gate below the table's first point is off and takes that point's leakage, an upper bound
            current[index] += float(np.interp(value, vgs_axis, curve)) * width
    spectrum = np.fft.rfft(current) / SAMPLES
    return float(current.mean()), float(2 * abs(spectrum[2]))


def threshold(table, temp, length, vds, finger):
    return table.at_vgs(0.5, temp=temp, length=length, vds=vds, finger=finger).vth


def lo_input(stimulus, coupling, bias_ohm, gate_capacitance):
    """The impedance into an LO input at f_LO, and the share of the source's EMF that reaches the gate."""
    omega = 2 * math.pi * stimulus.f_lo
    gate = 1 / (1 / bias_ohm + 1j * omega * gate_capacitance)
    impedance = 1 / (1j * omega * coupling) + gate
    return impedance, abs(gate / (stimulus.source_ohm + impedance))


def gate_amplitude(stimulus, coupling, bias_ohm, gate_capacitance):
    """Peak LO on the quad's gate: the source's EMF through the coupling capacitor onto the gate net."""
    return stimulus.lo_emf * lo_input(stimulus, coupling, bias_ohm, gate_capacitance)[1]


def lo_network(stimulus, gate_capacitance):
    """The coupling capacitor and bias resistor of an LO gate net of this capacitance."""
    coupling = LO_COUPLING_RATIO * gate_capacitance
    bias_ohm = LO_BIAS_PERIODS / stimulus.f_lo / (coupling + gate_capacitance)
    return coupling, bias_ohm


@functools.lru_cache(maxsize=4096)
def spiral_branch(geometry, frequency, temperature):
    values = spiral.elements(*geometry, frequency=frequency, temperature=temperature)
    omega = 2 * math.pi * frequency
    series = values.resistance + 1j * omega * values.inductance
    bulk = values.substrate_resistance / (1 + 1j * omega * values.substrate_resistance * values.substrate_capacitance)
    end = 1 / (1 / (1j * omega * values.oxide) + bulk)
    return series, 1j * omega * values.winding, end


def network(frequency, geometry, temperature, drain_capacitance, source_admittance):
    """Current gain from the quad's drain into the spiral's series branch, and the impedance at e_p."""
    omega = 2 * math.pi * frequency
    series, winding, end = spiral_branch(geometry, frequency, temperature)
    across = 1 / series + winding
    at_e = 1j * omega * drain_capacitance + end + across
    at_cs = source_admittance(frequency) + end + across
    # nodal equations with 1 A into e_p
    determinant = at_e * at_cs - across * across
    v_e = at_cs / determinant
    v_cs = across / determinant
    return (v_e - v_cs) / series, v_e


def peak(geometry, temperature, drain_capacitance, source_admittance, low=0.2e9, high=12e9):
    def gains(frequencies):
        return [abs(network(f, geometry, temperature, drain_capacitance, source_admittance)[0]) for f in frequencies]
    # a coarse sweep, then a fine one between the neighbours of its highest point
    coarse = np.geomspace(low, high, PEAK_POINTS)
    index = int(np.argmax(gains(coarse)))
    if index in (0, len(coarse) - 1):
        raise SizingError(f"the loaded L-section has no gain peak between {low / 1e9:g} and {high / 1e9:g} GHz")
    fine = np.geomspace(coarse[index - 1], coarse[index + 1], PEAK_POINTS)
    found = gains(fine)
    index = int(np.argmax(found))
    return float(fine[index]), float(found[index])


def spiral_geometry(candidate):
    w, s, turns, target = candidate
    inner = spiral.smallest_inner(w, s, turns, target)
    if inner is None:
        raise SizingError(f"no inner size gives {target * 1e9:g} nH with w {w}, s {s} and {turns} turns")
    return (w, s, inner, turns)


def rppd(resistance, width):
    """Length in um of an rppd of this width for this resistance, from the kit's typical sheet and head values."""
    sheet, head = 260.0, 35.0
    length = (resistance - 2 * head / width) * (width + 0.006) / sheet
    if length < record.RPPD_SIDE:
        raise SizingError(f"an rppd of {resistance:g} ohm needs less than the kit's 0.5 um at {width} um wide")
    return round(length, 2)


class Design:
    """One pass of the sizing at a given quad gate length and overdrive, from the tables and the device operating
    points. Where either is not given it is the choice of the specification's committed area study."""

    def __init__(self, spec, tables_folder, work, overdrive=None, quad_length=None):
        if overdrive is None or quad_length is None:
            chosen = area.load(area.path_for(spec), spec)
            overdrive = chosen["overdrive_v"] if overdrive is None else overdrive
            quad_length = chosen["length_um"] if quad_length is None else quad_length
        self.spec = spec
        self.stimulus = benches.plan(spec)
        self.corners = corner_rows.ci(spec)
        self.tt = self.corners[0]
        self.tables = Tables(tables_folder)
        self.work = Path(work)
        self.overdrive = overdrive
        self.quad_length = quad_length

    def nmos(self, corner):
        return self.tables("sg13_lv_nmos", corner.process)

    def pmos(self, corner):
        return self.tables("sg13_lv_pmos", corner.process)

    def size(self):
        tt = self.tt
        side = CORE_CURRENT / 2
        spirals = [spiral_geometry(candidate) for candidate in SPIRALS]
        # the DC drop of the smallest candidate; the larger ones add a few millivolts
        le_dc = spiral.elements(*spirals[0], frequency=1.0).resistance
        cs = DRAIN_LEVEL + side * le_dc
        if_level = IF_SHARE * tt.vdd
        # RF pair at its gm/ID with the tail split between the two devices
        rf_table = self.nmos(tt)
        rf_point = rf_table.at_gmid(RF_GMID, temp=tt.temp, length=RF_LENGTH, vds=if_level - cs, vsb=cs,
                                    finger=RF_FINGER)
        rf_width = self._unit(side / 2 / rf_point.id_w / UNITS, RF_FINGER)
        # quad from its LO-on mean current at the chosen overdrive
        quad_table = self.nmos(tt)
        bias = threshold(quad_table, tt.temp, self.quad_length, DRAIN_LEVEL, QUAD_FINGER) + self.overdrive
        amplitude = self.stimulus.lo_emf
        for _ in range(4):
            mean, _ = quad_currents(quad_table, tt.temp, 1.0, bias, amplitude, DRAIN_LEVEL, length=self.quad_length)
            quad_width = self._unit(side / mean / UNITS, QUAD_FINGER)
            gate_cap = WIRING_LO_GATE + quad_width["w"] * UNITS * quad_table.at_vgs(
                bias, temp=tt.temp, length=self.quad_length, vds=DRAIN_LEVEL, finger=QUAD_FINGER).cgg_w
            lo_coupling, lo_bias = lo_network(self.stimulus, gate_cap)
            amplitude = gate_amplitude(self.stimulus, lo_coupling, lo_bias, gate_cap)
        impedance, share = lo_input(self.stimulus, lo_coupling, lo_bias, gate_cap)
        # the schematic has no wiring on the gate
        self.schematic_amplitude = gate_amplitude(self.stimulus, lo_coupling, lo_bias, gate_cap - WIRING_LO_GATE)
        self.lo_input = {"gate_capacitance_f": gate_cap, "coupling_f": lo_coupling, "bias_ohm": lo_bias,
                         "time_constant_s": lo_bias * (lo_coupling + gate_cap), "share": share,
                         "gate_amplitude_v": amplitude, "impedance_ohm": [impedance.real, impedance.imag]}
        # RF coupling from the gate capacitance of the two devices on each input
        rf_gate = 2 * UNITS * rf_width["w"] * rf_point.cgg_w
        rf_coupling = RF_COUPLING_RATIO * rf_gate
        # load, IF filter and bleeder
        load_width = 1.0
        if_cap = 1 / (2 * math.pi * IF_POLE_HZ * 2 * self._parallel(LOAD_OHM, self.stimulus.load_ohm / 2))
        bleeder = self._bleeder(side, if_level)
        self.devices = {
            "quad": {**quad_width, "l": self.quad_length},
            "rf": {**rf_width, "l": RF_LENGTH},
            "bleeder": bleeder,
            "load": {"w": load_width, "l": rppd(LOAD_OHM, load_width)},
            "lo_bias": {"w": LO_BIAS_WIDTH, "l": rppd(lo_bias, LO_BIAS_WIDTH)},
            "rf_bias": {"w": 0.5, "l": rppd(RF_BIAS_OHM, 0.5)},
            "tank_cap": {"w": 10.0, "l": 10.0},
            "if_cap": {"w": cmim_side(if_cap), "l": cmim_side(if_cap)},
            "lo_coupling": {"w": cmim_side(lo_coupling), "l": cmim_side(lo_coupling)},
            "rf_coupling": {"w": cmim_side(rf_coupling), "l": cmim_side(rf_coupling)},
            "le": dict(zip(("w", "s", "d", "nr_r"), spirals[0])),
        }
        self.bias_tt = bias
        self.amplitude = amplitude
        self.cs_level = cs
        # the tank: each candidate's C_e for the gain peak at 2f_LO, and its modulation at tt
        choices = []
        for geometry in spirals:
            choice = self._tank(geometry)
            if choice is not None:
                choices.append(choice)
        if not choices:
            raise SizingError("no tuning-inductor candidate leaves room for C_e at the gain peak")
        allowed = [choice for choice in choices if choice["modulation"] <= MODULATION_BOUND]
        self.tank_choices = choices
        chosen = max(allowed, key=lambda choice: choice["gain_2flo"]) if allowed else min(choices, key=lambda c: c["modulation"])
        self.devices["le"] = dict(zip(("w", "s", "d", "nr_r"), chosen["geometry"]))
        self.devices["tank_cap"] = {"w": chosen["side"], "l": chosen["side"]}
        self.tank = chosen
        self.corner_bias = {corner.name: self._corner_bias(corner) for corner in self.corners}
        self.prediction = self._predict()
        return self.devices

    @staticmethod
    def _parallel(*values):
        return 1 / sum(1 / value for value in values)

    @staticmethod
    def _unit(width, finger):
        """The whole number of fingers of this width nearest to the width asked."""
        fingers = max(1, round(width / finger))
        return {"w": round(fingers * finger, record.DIGITS), "ng": int(fingers)}

    def _bleeder(self, side, if_level):
        """Width from gm/ID at tt, widened until the weakest corner needs a gate no lower than the floor."""
        tt = self.tt
        load_current = (tt.vdd - if_level) / LOAD_OHM
        point = self.pmos(tt).at_gmid(BLEEDER_GMID, temp=tt.temp, length=BLEEDER_LENGTH, vds=tt.vdd - if_level,
                                      finger=BLEEDER_FINGER)
        width = (side - load_current) / point.id_w
        for corner in self.corners:
            level = IF_SHARE * corner.vdd
            need = side - (corner.vdd - level) / LOAD_OHM
            table = self.pmos(corner)
            strongest = table.at_vgs(corner.vdd - BLEEDER_GATE_FLOOR, temp=corner.temp, length=BLEEDER_LENGTH,
                                     vds=corner.vdd - level, finger=BLEEDER_FINGER).id_w
            width = max(width, need / strongest)
        unit = self._unit(width, BLEEDER_FINGER)
        # whole instances of the layout's largest bleeder, so that it repeats one instance
        row = core.BLEEDER_FINGERS
        fingers = math.ceil(unit["ng"] / row) * row if unit["ng"] > row else unit["ng"]
        return {"w": round(BLEEDER_FINGER * fingers, record.DIGITS), "ng": fingers, "l": BLEEDER_LENGTH}

    def _device_points(self, corner, bias_dc):
        """The quad and RF units' small-signal values at the LO-on mean current, from ngspice .op."""
        quad, rf = self.devices["quad"], self.devices["rf"]
        rf_vgs = self.corner_rf_vgs(corner)
        points = {"quad": ("sg13_lv_nmos", quad["w"], quad["l"], quad["ng"], bias_dc, DRAIN_LEVEL, 0.0),
                  "rf": ("sg13_lv_nmos", rf["w"], rf["l"], rf["ng"], rf_vgs, IF_SHARE * corner.vdd - self.cs_level,
                         self.cs_level)}
        return benches.devices(corner, points, self.work / f"op_{corner.name}")

    def corner_rf_vgs(self, corner, current=CORE_CURRENT):
        rf = self.devices["rf"]
        table = self.nmos(corner)
        density = current / 4 / UNITS / rf["w"]
        return table.at_id_w(density, temp=corner.temp, length=RF_LENGTH, vds=IF_SHARE * corner.vdd - self.cs_level,
                             vsb=self.cs_level, finger=RF_FINGER).vgs

    def dc_bias(self, corner, current=CORE_CURRENT):
        """The quad's gate bias with the LO off that draws the LO-on mean current, for the .ac runs."""
        width = self.devices["quad"]["w"] * UNITS
        return self.nmos(corner).at_id_w(current / 4 / width, temp=corner.temp, length=self.quad_length,
                                         vds=DRAIN_LEVEL, finger=QUAD_FINGER).vgs

    def admittances(self, corner, points, wiring=True):
        quad, rf = points["quad"], points["rf"]
        drain = UNITS * 2 * (quad["cjd"] + quad["cgd"] + quad["cgdol"]) + (WIRING_E if wiring else 0.0)
        conductance = UNITS * 2 * (rf["gm"] + rf["gmb"] + rf["gds"])
        capacitance = UNITS * 2 * (rf["cgs"] + rf["cgsol"] + rf["cjs"]) + (WIRING_CS if wiring else 0.0)

        def source(frequency):
            return conductance + 2j * math.pi * frequency * capacitance
        return drain, source

    def _tank(self, geometry):
        tt = self.tt
        points = self._device_points(tt, self.dc_bias(tt))
        devices_drain, source = self.admittances(tt, points)
        target = 2 * self.stimulus.f_lo

        def offset(side):
            return peak(geometry, tt.temp, devices_drain + cmim_capacitance(side), source)[0] - target
        # the peak falls as C_e grows, so the first side past the target brackets it
        sides = np.geomspace(record.CMIM_SIDE, cmim_side(CMIM_LARGEST), 40)
        offsets = []
        for side in sides:
            try:
                offsets.append(offset(side))
            except SizingError:
                offsets.append(math.nan)
        crossing = [index for index in range(1, len(sides)) if offsets[index - 1] > 0 >= offsets[index]]
        if not crossing:
            return None
        side = round(brentq(offset, sides[crossing[0] - 1], sides[crossing[0]], xtol=0.01), 2)
        drain = devices_drain + cmim_capacitance(side)
        gain, impedance = network(target, geometry, tt.temp, drain, source)
        mean, second = quad_currents(self.nmos(tt), tt.temp, self.devices["quad"]["w"] * UNITS, self.bias_tt,
                                     self.amplitude, DRAIN_LEVEL, length=self.quad_length)
        swing = abs(impedance) * second
        # a tank whose swing takes the quad's drain to the table's floor is no candidate
        floor = self.nmos(tt).axes[tables.GRID.index("vds")][0]
        if DRAIN_LEVEL - swing < floor:
            return None
        mean, second = quad_currents(self.nmos(tt), tt.temp, self.devices["quad"]["w"] * UNITS, self.bias_tt,
                                     self.amplitude, DRAIN_LEVEL, swing, cmath.phase(impedance),
                                     length=self.quad_length)
        return {"geometry": geometry, "side": side, "drain_capacitance": drain, "gain_2flo": abs(gain),
                "modulation": abs(gain) * second / mean, "quad_modulation": second / mean,
                "peak_hz": peak(geometry, tt.temp, drain, source)[0], "swing": swing}

    def _corner_bias(self, corner):
        """vb_lo that draws the design current with the LO applied, vb_rf that holds cs_p, the IF target."""
        table = self.nmos(corner)
        width = self.devices["quad"]["w"] * UNITS
        geometry = tuple(self.devices["le"][key] for key in ("w", "s", "d", "nr_r"))
        points = self._device_points(corner, self.dc_bias(corner))
        devices_drain, source = self.admittances(corner, points)
        drain = devices_drain + cmim_capacitance(self.devices["tank_cap"]["w"])
        gain, impedance = network(2 * self.stimulus.f_lo, geometry, corner.temp, drain, source)

        def modulation(bias):
            mean, second = quad_currents(table, corner.temp, width, bias, self.amplitude, DRAIN_LEVEL,
                                         length=self.quad_length)
            swing = abs(impedance) * second
            mean, second = quad_currents(table, corner.temp, width, bias, self.amplitude, DRAIN_LEVEL, swing,
                                         cmath.phase(impedance), length=self.quad_length)
            return abs(gain) * second / mean, mean, swing
        # the gate may swing below the table, where the quad is off, but its peak must stay inside it
        grid = table.axes[tables.GRID.index("vgs")]
        low, high = grid[0] + 1e-6, grid[-1] - self.amplitude - 1e-6
        if not modulation(low)[1] < CORE_CURRENT / 2 < modulation(high)[1]:
            raise SizingError(f"no quad bias between {low:.3f} and {high:.3f} V draws the design current of "
                              f"{CORE_CURRENT * 1e3:g} mA at {corner.name}")
        vb_lo = brentq(lambda bias: modulation(bias)[1] - CORE_CURRENT / 2, low, high, xtol=1e-4)
        found, mean, swing = modulation(vb_lo)
        return {"vb_lo": round(vb_lo, 4), "vb_rf": round(self.cs_level + self.corner_rf_vgs(corner, 2 * mean), 4),
                "if_target": round(IF_SHARE * corner.vdd, 4), "vb_lo_dc": round(self.dc_bias(corner, 2 * mean), 4),
                "modulation": found, "network_gain_2flo": abs(gain), "core_current": 2 * mean, "swing": swing}

    def _predict(self):
        """Gain, supply current and resonance at tt from the tables, the device points and the spiral model, for
        the layout (with its wiring on e_p, cs_p and the LO gates) and for the schematic (without)."""
        tt = self.tt
        points = self._device_points(tt, self.dc_bias(tt))
        self.cs_points = points
        found = {"bias": dict(self.corner_bias["tt"])}
        for prefix, wiring, amplitude in (("", True, self.amplitude), ("schematic_", False, self.schematic_amplitude)):
            figures = self._figures(points, wiring, amplitude)
            found.update({prefix + key: value for key, value in figures.items()})
        return found

    def _figures(self, points, wiring, amplitude):
        tt = self.tt
        drain_devices, source = self.admittances(tt, points, wiring=wiring)
        drain = drain_devices + cmim_capacitance(self.devices["tank_cap"]["w"])
        geometry = tuple(self.devices["le"][key] for key in ("w", "s", "d", "nr_r"))
        resonance, _ = peak(geometry, tt.temp, drain, source)
        gain, _ = network(2 * self.stimulus.f_lo, geometry, tt.temp, drain, source)
        bias = self.corner_bias["tt"]
        table = self.nmos(tt)
        width = self.devices["quad"]["w"] * UNITS
        mean, second = quad_currents(table, tt.temp, width, bias["vb_lo"], amplitude, DRAIN_LEVEL, bias["swing"],
                                     length=self.quad_length)
        tail = abs(gain) * second
        # each RF device carries half its tail; gm from the table at that density
        rf = self.devices["rf"]
        rf_width = rf["w"] * UNITS
        if_level = IF_SHARE * tt.vdd
        _, curves = table.curves(tt.temp, RF_LENGTH, if_level - self.cs_level, self.cs_level, finger=RF_FINGER)
        x = 2 * math.pi * np.arange(SAMPLES) / SAMPLES

        def transconductance(current):
            # Where the tail's 2f_LO amplitude passes its mean the pair is cut off for part of the period, and
            # the common source's capacitance carries the reversed current.
            density = np.maximum(current / 2 / rf_width, curves["id_w"][0])
            return np.interp(density, curves["id_w"], curves["gmid"]) * density * rf_width
        difference = transconductance(mean + tail * np.cos(2 * x)) - transconductance(mean - tail * np.cos(2 * x))
        conversion = abs(np.fft.rfft(difference)[2]) / SAMPLES
        # input: 25 ohm per leg, the coupling capacitor, the gate node with its bias resistor
        omega = 2 * math.pi * self.stimulus.f_rf
        gate_cap = 2 * UNITS * (points["rf"]["cgg"] + points["rf"]["cgsol"] + points["rf"]["cgdol"])
        coupling = cmim_capacitance(self.devices["rf_coupling"]["w"])
        node = 1 / (1 / RF_BIAS_OHM + 1j * omega * gate_cap)
        share = abs(node / (self.stimulus.source_ohm / 2 + 1 / (1j * omega * coupling) + node))
        bleeder = self.pmos(tt).at_id_w((mean - (tt.vdd - if_level) / LOAD_OHM) / self.devices["bleeder"]["w"],
                                        temp=tt.temp, length=BLEEDER_LENGTH, vds=tt.vdd - if_level,
                                        finger=BLEEDER_FINGER)
        bleeder_gds = bleeder.id_w * self.devices["bleeder"]["w"] * bleeder.gmid / bleeder.gm_gds
        # each IF node also carries the drains of two RF devices, whose cs node is a virtual ground at IF
        rf_point = table.at_id_w(mean / 2 / rf_width, temp=tt.temp, length=RF_LENGTH,
                                 vds=if_level - self.cs_level, vsb=self.cs_level, finger=RF_FINGER)
        rf_gds = 2 * rf_point.id_w * rf_width * rf_point.gmid / rf_point.gm_gds
        output = self._parallel(LOAD_OHM, self.stimulus.load_ohm / 2, 1 / bleeder_gds, 1 / rf_gds)
        cg = 20 * math.log10(conversion * share * output)
        return {"cg_db": cg, "idd_ma": 2 * mean * 1e3, "resonance_hz": resonance, "network_gain_2flo": abs(gain),
                "input_share": share, "output_ohm": output, "tail_modulation": tail / mean,
                "gate_amplitude_v": amplitude}

    def report(self):
        return {"overdrive_v": self.overdrive, "quad_length_um": self.quad_length, "lo_input": self.lo_input, "corners": [asdict(corner) for corner in self.corners],
                "bias": self.corner_bias, "prediction": self.prediction,
                "tank": {key: (list(value) if isinstance(value, tuple) else value) for key, value in self.tank.items()},
                "tank_candidates": [{key: (list(value) if isinstance(value, tuple) else value)
                                     for key, value in choice.items()} for choice in self.tank_choices]}


def quad_loss(table, corner, gate, drain, length):
    """Share of its current that the quad loses at the LO peak against a VDS of SWITCH_VDS."""
    at_peak = table.at_vgs(gate, temp=corner.temp, length=length, vds=drain, finger=QUAD_FINGER).id_w
    at_switch = table.at_vgs(gate, temp=corner.temp, length=length, vds=SWITCH_VDS, finger=QUAD_FINGER).id_w
    return 1 - at_peak / at_switch


def misses(found, targets):
    """The sizing rules that one corner's simulated figures break, in words."""
    broken = []
    if found["cg_db"] < targets["cg"]:
        broken.append(f"conversion gain {found['cg_db']:.2f} dB below the target of {targets['cg']:g} dB")
    if found["idd_ma"] > targets["current"]:
        broken.append(f"core current {found['idd_ma']:.2f} mA above the target of {targets['current']:g} mA")
    if found["modulation"] > MODULATION_BOUND:
        broken.append(f"2f_LO modulation {found['modulation']:.2f} above {MODULATION_BOUND:g}")
    for name in ("rf", "bleeder"):
        if found[f"{name}_vds_margin_v"] < 0:
            broken.append(f"{name} out of saturation by {-found[f'{name}_vds_margin_v'] * 1e3:.0f} mV")
    if found["quad_loss"] > QUAD_LOSS_BOUND:
        broken.append(f"quad loses {found['quad_loss'] * 100:.0f} percent at the LO peak, above "
                      f"{QUAD_LOSS_BOUND * 100:.0f}")
    if found["ratio_2deg_dbc"] > targets["ratio"]:
        broken.append(f"LO ratio {found['ratio_2deg_dbc']:.1f} dBc above the target of {targets['ratio']:g} dBc")
    return broken


def gate_check(predicted, simulated):
    """The LO amplitude on the gate against the transient at tt, with a miss outside the band."""
    error = simulated / predicted - 1
    miss = (f"gate amplitude {simulated:.3f} V in the transient against {predicted:.3f} V predicted, "
            f"{error * 100:+.1f} percent" if abs(error) > GATE_AMPLITUDE_BAND else None)
    return {"predicted_v": predicted, "simulated_v": simulated, "error": error, "miss": miss}


def steering(found, targets):
    """The step of a corner's quad bias after one round of its transients, in volts.

    Down for an LO ratio or a core current above its target. Up for a gain below its target, or else for a
    modulation above its bound, but only while the LO ratio keeps RATIO_ROOM below its target, since the
    ratio worsens as the bias rises.
    """
    if found["ratio_2deg_dbc"] > targets["ratio"] or found["idd_ma"] > targets["current"]:
        return -BIAS_STEP
    if found["ratio_2deg_dbc"] < targets["ratio"] - RATIO_ROOM and (
            found["cg_db"] < targets["cg"] or found["modulation"] > MODULATION_BOUND):
        return BIAS_STEP
    return 0.0


def _evaluate(job):
    spec, corner, bias, folder, netlists, tables_folder, length = job
    folder = Path(folder)
    found = benches.conv(spec, corner, bias, folder / "conv", netlists)
    found["ratio_2deg_dbc"] = benches.ratio(spec, corner, bias, folder / "ratio", netlists, 2.0)
    table = tables.load("sg13_lv_nmos", corner.process, tables_folder)
    found["quad_loss"] = quad_loss(table, corner, found["quad_peak_gate_v"], found["quad_peak_vds_v"], length)
    return corner.name, found


def _extra(job):
    kind, spec, corner, bias, folder, netlists = job
    if kind == "ratio_5deg":
        return kind, corner.name, benches.ratio(spec, corner, bias, folder, netlists, 5.0)
    if kind == "shorted_2deg":
        return kind, corner.name, benches.ratio(spec, corner, bias, folder, netlists, 2.0, shorted=True)
    return kind, corner.name, benches.ac(spec, corner, bias, folder, netlists)


def _window(spec, devices):
    """The committed held-code window study of these sizes, or the reason it cannot be used."""
    try:
        return window.load(window.path_for(spec), spec, record.check(devices)), None
    except window.WindowError as error:
        return None, str(error)


def _held(spec, design, devices, folder, netlists, pool):
    """The held-code transients at each process's window centre at its four extremes, judged against the
    targets, or the reason that the committed study cannot be used."""
    found, error = _window(spec, devices)
    if error:
        return {"error": error}
    limits = held_goals(spec)
    held = {"coefficient_v_per_k": float(found["coefficient_v_per_k"]), "processes": {}}
    jobs = window.centre_jobs(spec, design, found, folder, netlists)
    for (_, process, name), figures in progress.run(pool, "held-code transients", window._run, jobs,
                                                    lambda job: job[0][2]):
        entry = held["processes"].setdefault(process, {"centre_v": float(found["processes"][process]["centre_v"]),
                                                       "corners": {}})
        figures["failures"] = failures(figures, limits)
        entry["corners"][name] = figures
    return held


def _sample(job):
    kind, spec, corner, bias, folder, netlists, seed, error = job
    if kind == "conv":
        return kind, seed, error, benches.conv(spec, corner, bias, folder, netlists, seed=seed)
    return kind, seed, error, benches.ratio(spec, corner, bias, folder, netlists, error, seed=seed)


def _mismatch(spec, design, devices, folder, netlists, pool):
    """The LO ratio at both signs of the phase error and without it, and the IF residues, over the mismatch
    samples at tt with the held tt code, or the reason that the committed study cannot be used."""
    found, error = _window(spec, devices)
    if error:
        return {"error": error}
    tt = design.tt
    bias = window.held_bias(spec, design, found, tt)
    folder = Path(folder)
    jobs = []
    for seed in mismatch.SEEDS:
        jobs.append(("conv", spec, tt, bias, folder / f"conv_{seed}", netlists, seed, None))
        jobs += [("ratio", spec, tt, bias, folder / f"ratio_{error:+g}_{seed}", netlists, seed, error)
                 for error in SAMPLED_ERRORS]
    # the phase term alone, without mismatch
    jobs += [("ratio", spec, tt, bias, folder / f"ratio_{error:+g}", netlists, None, error)
             for error in SAMPLED_ERRORS if error]
    ratios, residues, nominal = {}, {}, {}
    for kind, seed, error, value in progress.run(pool, "mismatch samples", _sample, jobs,
                                                 lambda job: Path(job[4]).name):
        if kind == "conv":
            residues[seed] = value
        elif seed is None:
            nominal[f"ratio_{error:+g}"] = value
        else:
            ratios.setdefault(seed, {})[error] = value
    limit, target = goals_limit(spec, "lo_ratio_dbc"), target_of(spec, "lo_ratio_dbc")
    spreads = {f"ratio_{error:+g}": mismatch.spread({seed: ratios[seed][error] for seed in ratios}, limit, target)
               for error in SAMPLED_ERRORS}
    spreads["ratio_either"] = mismatch.spread({seed: max(ratios[seed][error] for error in SAMPLED_ERRORS if error)
                                               for seed in ratios}, limit, target)
    for key, source in (("flo_if", "flo_if_dbc"), ("f2lo_if", "f2lo_if_dbc")):
        spreads[key] = mismatch.spread({seed: residues[seed][source] for seed in residues},
                                       goals_limit(spec, source), target_of(spec, source))
    spreads["cg"] = mismatch.spread({seed: residues[seed]["cg_db"] for seed in residues},
                                    goals_limit(spec, "cg_db"), target_of(spec, "cg_db"), greatest=False)
    return {"vb_lo": bias["vb_lo"], "seeds": [mismatch.SEEDS[0], mismatch.SEEDS[-1]],
            "bound_dbc": mismatch_bound(spec, "lo_ratio_dbc"), "spreads": spreads, "nominal": nominal,
            "samples": {str(seed): {**{f"ratio_{error:+g}": ratios[seed][error] for error in SAMPLED_ERRORS},
                                    **{key: residues[seed][key] for key in ("cg_db", "flo_if_dbc", "f2lo_if_dbc")}}
                        for seed in mismatch.SEEDS}}


def _tone(job):
    name, spec, corner, bias, folder, netlists = job
    return name, {**benches.twotone(spec, corner, bias, folder, netlists), "bias": dict(bias)}


def _twotone(spec, design, devices, folder, netlists, pool):
    """IIP3 at each CI corner with its process's held code, or the reason that the committed study cannot be
    used."""
    found, error = _window(spec, devices)
    if error:
        return {"error": error}
    jobs = [(corner.name, spec, corner, window.held_bias(spec, design, found, corner), Path(folder) / corner.name,
             netlists) for corner in design.corners]
    return {"corners": dict(progress.run(pool, "two-tone transients", _tone, jobs, lambda job: job[0]))}


def run(spec, tables_folder, folder=FOLDER, steer=True, workers=None, overdrive=None, quad_length=None):
    """Size the mixer, steer each corner's bias by transients unless steer is False, and write the record. The
    quad's length and overdrive are those of the area study where they are not given."""
    folder = Path(folder)
    work = folder / "work"
    goals = targets(spec)
    design = Design(spec, tables_folder, work, overdrive, quad_length)
    devices = design.size()
    report = design.report()
    report["targets"] = goals
    report["bias_cell_room_ma"] = BIAS_CELL_ROOM
    report["steered"] = steer
    stimulus = design.stimulus
    report["windows"] = {"conversion_grid_s": stimulus.conversion_grid, "ratio_grid_s": stimulus.ratio_grid,
                         "conversion_s": stimulus.conversion_times(), "ratio_s": stimulus.ratio_times()}
    path = record.path_for(spec, folder)
    if steer:
        scratch = record.write(devices, work / path.name, spec)
        netlists = benches.prepare(work / "netlist", scratch, spec)
        bias = {name: dict(values) for name, values in design.corner_bias.items()}
        results = {}
        pending = [corner for corner in design.corners]
        workers = workers or len(os.sched_getaffinity(0))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            for round_index in range(STEERING_ROUNDS + 1):
                jobs = [(spec, corner, bias[corner.name], work / f"{corner.name}_{round_index}", netlists,
                         Path(tables_folder), design.quad_length) for corner in pending]
                for name, found in progress.run(pool, f"corner transients round {round_index + 1}", _evaluate, jobs,
                                                lambda job: job[1].name):
                    results[name] = found
                if round_index == STEERING_ROUNDS:
                    break
                pending = []
                for corner in design.corners:
                    step = steering(results[corner.name], goals)
                    if step:
                        bias[corner.name]["vb_lo"] = round(bias[corner.name]["vb_lo"] + step, 4)
                        pending.append(corner)
                if not pending:
                    break
            tt, slow = design.corners[0], design.corners[1]
            extra = [("ratio_5deg", spec, corner, bias[corner.name], work / f"{corner.name}_5deg", netlists)
                     for corner in design.corners]
            extra += [("shorted_2deg", spec, corner, bias[corner.name], work / f"{corner.name}_shorted", netlists)
                      for corner in (tt, slow)]
            extra += [("ac", spec, tt, bias["tt"], work / "tt_ac", netlists)]
            for kind, name, value in progress.run(pool, "runs after the steering", _extra, extra,
                                                  lambda job: Path(job[4]).name):
                if kind == "ac":
                    report["ac_tt"] = value
                else:
                    results[name][f"{kind}_dbc"] = value
            report["held"] = _held(spec, design, devices, work / "held", netlists, pool)
            report["mismatch"] = _mismatch(spec, design, devices, work / "mismatch", netlists, pool)
            report["twotone"] = _twotone(spec, design, devices, work / "twotone", netlists, pool)
        for name, found in results.items():
            found["vb_lo"] = bias[name]["vb_lo"]
            found["misses"] = misses(found, goals)
        report["bias"] = bias
        report["simulated"] = results
        report["gate_amplitude"] = gate_check(report["prediction"]["schematic_gate_amplitude_v"],
                                              results["tt"]["gate_amplitude_v"])
    report["judged"] = judge(spec, report)
    record.write(devices, path, spec, generator=f"aalsize size from {spec['identity']['path']}",
                 extra={"missed": missed(report["judged"]), "report": report})
    return path, report


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _shorted(found):
    if "shorted_2deg_dbc" not in found:
        return "not run"
    return f"{found['shorted_2deg_dbc']:.1f}"


def _held_table(held):
    if held is None:
        return "held-code transients not run"
    if "error" in held:
        return f"held-code transients not run: {held['error']}"
    rows = []
    for process, entry in held["processes"].items():
        for name, found in entry["corners"].items():
            rows.append((process, f"{entry['centre_v']:.4f}", name, f"{found['bias']['vb_lo']:.4f}",
                         f"{found['cg_db']:.2f}", f"{found['idd_ma']:.3f}", f"{found['ratio_2deg_dbc']:.1f}",
                         f"{found['modulation']:.2f}", "; ".join(found["failures"]) or "none"))
    return (f"held code at each window's centre, vb_lo moving {held['coefficient_v_per_k'] * 1e3:g} mV/K from 27 C\n\n"
            + _table(("Process", "Centre at 27 C (V)", "Extreme", "vb_lo (V)", "CG (dB)", "IDD (mA)",
                      "Ratio 2 deg (dBc)", "Modulation", "Misses"), rows))


def summary(report, path):
    """The sizes, predictions and corner figures as Markdown tables, as `aalsize size` prints them."""
    record_values = json.loads(Path(path).read_text())["devices"]
    parts = [f"sizes written to {path}", "",
             _table(("Entry", "Values"), [(name, ", ".join(f"{key} {value:g}" for key, value in values.items()))
                                          for name, values in record_values.items()])]
    prediction = report["prediction"]
    rows = [("conversion gain", "cg_db", "{:.2f} dB", 1), ("supply current", "idd_ma", "{:.3f} mA", 1),
            ("gain peak of the loaded L-section", "resonance_hz", "{:.3f} GHz", 1e-9),
            ("network current gain at 2f_LO", "network_gain_2flo", "{:.3f}", 1),
            ("2f_LO modulation into the RF pair", "tail_modulation", "{:.3f}", 1),
            ("LO amplitude on the quad's gate", "gate_amplitude_v", "{:.3f} V peak", 1)]
    parts += ["", _table(("Prediction at tt", "Schematic", "Layout, with its wiring"), [
        (label, form.format(prediction["schematic_" + key] * scale), form.format(prediction[key] * scale))
        for label, key, form, scale in rows])]
    lo = report["lo_input"]
    impedance = complex(*lo["impedance_ohm"])
    parts += ["", _table(("LO input at f_LO", "Value"), [
        ("gate net capacitance with its wiring", f"{lo['gate_capacitance_f'] * 1e15:.1f} fF"),
        ("coupling capacitor", f"{lo['coupling_f'] * 1e15:.0f} fF"), ("bias resistor", f"{lo['bias_ohm']:.0f} ohm"),
        ("time constant of the gate network", f"{lo['time_constant_s'] * 1e9:.2f} ns"),
        ("share of the source EMF on the gate", f"{lo['share']:.3f}"),
        ("input impedance", f"{impedance.real:.0f} {'+' if impedance.imag >= 0 else '-'} j{abs(impedance.imag):.0f} ohm")])]
    tank = report["tank"]
    parts += ["", _table(("Tank candidate", "C_e side (um)", "Peak (GHz)", "Gain at 2f_LO", "Modulation at tt"), [
        (f"w {c['geometry'][0]:g} s {c['geometry'][1]:g} d {c['geometry'][2]:g} nr_r {c['geometry'][3]:g}",
         f"{c['side']:g}", f"{c['peak_hz'] / 1e9:.3f}", f"{c['gain_2flo']:.3f}", f"{c['modulation']:.3f}")
        for c in report["tank_candidates"]])]
    parts.append(f"chosen: w {tank['geometry'][0]:g} s {tank['geometry'][1]:g} d {tank['geometry'][2]:g} "
                 f"nr_r {tank['geometry'][3]:g} with C_e of {tank['side']:g} um square")
    bias = report["bias"]
    parts += ["", _table(("Corner", "vb_lo (V)", "vb_rf (V)", "IF target (V)", "vb_lo for .ac (V)"),
                         [(name, values["vb_lo"], values["vb_rf"], values["if_target"], values["vb_lo_dc"])
                          for name, values in bias.items()])]
    if report.get("simulated"):
        rows = []
        for name, found in report["simulated"].items():
            rows.append((name, f"{found['cg_db']:.2f}", f"{found['idd_ma']:.3f}", f"{found['modulation']:.2f}",
                         f"{found['ratio_2deg_dbc']:.1f}", f"{found['ratio_5deg_dbc']:.1f}",
                         _shorted(found), f"{found['e_min_v']:.3f}",
                         f"{found['cs_min_v']:.3f}", f"{found['vif_dc_v']:.3f}", f"{found['vb_bleed_v']:.3f}",
                         f"{found['rf_vds_margin_v'] * 1e3:.0f}", f"{found['bleeder_vds_margin_v'] * 1e3:.0f}",
                         f"{found['quad_loss'] * 100:.0f}", "; ".join(found["misses"]) or "none"))
        parts += ["", _table(("Corner", "CG (dB)", "IDD (mA)", "Modulation", "Ratio 2 deg (dBc)", "Ratio 5 deg (dBc)",
                              "Le shorted 2 deg (dBc)", "min v(e_p) (V)", "min v(cs_p) (V)", "IF DC (V)",
                              "vb_bleed (V)", "RF VDS-VDSAT (mV)", "bleeder VDS-VDSAT (mV)", "quad loss (%)",
                              "Misses"), rows)]
        ac = report["ac_tt"]
        parts.append(f".ac at tt: peak {ac['peak_hz'] / 1e9:.3f} GHz, current gain {ac['gain_peak']:.3f} at the peak, "
                     f"{ac['gain_2flo']:.3f} at 2f_LO and {ac['gain_flo']:.3f} at f_LO")
        gate = report["gate_amplitude"]
        parts.append(f"LO amplitude on g_lo_0 at tt: {gate['simulated_v']:.3f} V in the transient against "
                     f"{gate['predicted_v']:.3f} V predicted for the schematic ({gate['error'] * 100:+.1f} percent, "
                     f"band {GATE_AMPLITUDE_BAND * 100:g} percent){'; ' + gate['miss'] if gate['miss'] else ''}")
        parts += ["", _held_table(report.get("held"))]
        windows = report["windows"]
        parts.append("conversion transient: {:.4g} ns settling and a {:.4g} ns window on a grid of {:.4g} ns; "
                     "LO-distortion transient: {:.4g} ns and {:.4g} ns on a grid of {:.4g} ns".format(
                         *(value * 1e9 for value in (*windows["conversion_s"], windows["conversion_grid_s"],
                                                     *windows["ratio_s"], windows["ratio_grid_s"]))))
        parts += ["", _mismatch_table(report.get("mismatch")), "", _twotone_table(report.get("twotone"))]
    else:
        parts.append("no transient steering (--no-steer)")
    parts += ["", _judged_table(report["judged"]),
              f"the core's current is held to {report['targets']['current']:g} mA, which leaves "
              f"{report['bias_cell_room_ma']:g} mA of the supply-current target for the bias cell"]
    return "\n".join(parts)


MISMATCH_ROWS = (("ratio_+2", "LO ratio, lo_180 at +2 deg"), ("ratio_-2", "LO ratio, lo_180 at -2 deg"),
                 ("ratio_either", "LO ratio, worse sign of each sample"), ("ratio_+0", "LO ratio, no phase error"),
                 ("flo_if", "f_LO at the IF"), ("f2lo_if", "2f_LO at the IF"), ("cg", "conversion gain"))


def _mismatch_table(found):
    if found is None or "error" in found:
        return f"mismatch samples not run{': ' + found['error'] if found else ''}"
    spreads = found["spreads"]
    rows = [(label, f"{spreads[key]['worst']:.2f} (seed {spreads[key]['seed']})", f"{spreads[key]['mean']:.2f}",
             f"{spreads[key]['sigma']:.2f}", spreads[key]["beyond_limit"], spreads[key]["beyond_target"])
            for key, label in MISMATCH_ROWS]
    either = spreads["ratio_either"]["worst"]
    return (f"{found['seeds'][1] - found['seeds'][0] + 1} mismatch samples at tt with the held tt code, vb_lo "
            f"{found['vb_lo']:.4f} V\n\n"
            + _table(("Figure", "Worst", "Mean", "Sigma", "Beyond the limit", "Beyond the target"), rows)
            + f"\nthe worst sample at either sign lies {either - found['bound_dbc']:+.2f} dB from the limit with its "
              f"spare, {found['bound_dbc']:g} dBc")


def _twotone_table(found):
    if found is None or "error" in found:
        return f"two-tone transients not run{': ' + found['error'] if found else ''}"
    return "two-tone transients at each CI corner with its process's held code\n\n" + _table(
        ("Corner", "vb_lo (V)", "IIP3 (dBm)", "IDD (mA)"),
        [(name, f"{entry['bias']['vb_lo']:.4f}", f"{entry['iip3_dbm']:.2f}", f"{entry['idd_ma']:.3f}")
         for name, entry in found["corners"].items()])


def _judged_table(rows):
    def cell(found):
        return "none" if found is None else f"{found[0]:.2f} at {found[1]}"
    return _table(("Target", "Limit with margin", "Predicted", "Worst steered", "Worst held", "Worst sample",
                   "Verdict"), [
        (row["target"], f"{row['side']} {row['limit']:g}", cell(row["predicted"]), cell(row["steered"]),
         cell(row["held"]), cell(row["sample"]), row["verdict"] + (f", {row['reason']}" if row["reason"] else ""))
        for row in rows])
