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

from aalsize import corners as corner_rows, spiral, tables
from aalsize.mixer import benches, core, sizes as record
from aalsize.spec import ROOT

FOLDER = ROOT / "build" / "sizes"
# every device has four units, the placement patterns of aalsize.mixer.core
UNITS = 4
# Each device is drawn with fingers of exactly one of the tables' finger widths and looked up at it.
QUAD_LENGTH, QUAD_FINGER = 0.13, 2.0
RF_LENGTH, RF_FINGER = 0.13, 5.0
BLEEDER_LENGTH, BLEEDER_FINGER = 1.0, 5.0
# The core current with the LO applied at tt, from which the devices are sized. It is also the floor that
# each corner's bias keeps, and leaves the specification's 3.6 mA (4 mA less its margin) room for the bias
# cell and DAC of the next build step.
CORE_CURRENT = 1.7e-3
# The quad's gate bias above its threshold at tt, from which its width is sized. Each corner's bias is then
# set for the modulation target and moved by the transient steering.
QUAD_OVERDRIVE = 0.06
STEERING_ROUNDS = 3
BIAS_STEP = 0.02
# the bias is lowered for the LO ratio only with this margin below the modulation bound and this share of the
# design current
STEERING_MARGIN = 0.05
STEERING_CURRENT = 1.1
# mean of e_p at tt, set through vb_rf
DRAIN_LEVEL = 0.30
RF_GMID = 22.0
# the IF DC level as a share of the supply, the common-mode loop's reference
IF_SHARE = 0.62
LOAD_OHM = 8000.0
BLEEDER_GMID = 8.0
# the servo's gate must stay this far above vss at the weakest corner
BLEEDER_GATE_FLOOR = 0.15
# The 2f_LO amplitude into the RF pair's common source stays below this share of its mean. The sizing aims
# each corner's quad bias at the target, which leaves the bound's margin for the table's error.
MODULATION_BOUND = 0.9
MODULATION_TARGET = 0.8
# The quad at the LO peak may lose this share of its current at a VDS of 0.5 V.
QUAD_LOSS_BOUND = 0.35
SWITCH_VDS = 0.5
LO_COUPLING_OHM = 25.0
RF_COUPLING_RATIO = 4.0
RF_BIAS_OHM = 2000.0
IF_POLE_HZ = 120e6
# Wiring on e_p and cs_p that the layout adds, from the own extraction of the layout drawn from these sizes,
# less the spirals' substrate capacitance that the spiral model already carries.
WIRING_E, WIRING_CS = 48e-15, 97e-15
# tuning-inductor candidates (w, s, nr_r, target L), the inner size found for the target
SPIRALS = ((3.9, 2.1, 6, 5e-9), (3.9, 2.1, 7, 7.5e-9), (3.9, 2.1, 8, 10e-9))
# cap_cmim per area and per edge at the typical corner (cornerCAP.lib and capacitors_mod.lib)
CMIM_AREA, CMIM_EDGE = 1.5e-15, 40e-18
CMIM_LARGEST = 8e-12
SAMPLES = 128
PEAK_POINTS = 121


class SizingError(ValueError):
    pass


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


def quad_currents(table, temp, width, bias, amplitude, drain, swing=0.0, phase=0.0):
    """One side's current over an LO period from the table, M1 at the LO phase and M2 opposite.

    drain is the mean of e_p and swing the 2f_LO amplitude on it, falling as the current peaks.
    Returns the mean and the 2f_LO amplitude of the side's current.
    """
    x = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    vds = drain - swing * np.cos(2 * x + phase)
    gates = (bias + amplitude * np.cos(x), bias - amplitude * np.cos(x))
    grid_vds = np.unique(np.round(vds, 3))
    lookup = {value: table.curves(temp, QUAD_LENGTH, value, finger=QUAD_FINGER)[1]["id_w"] for value in grid_vds}
    vgs_axis = table.axes[tables.GRID.index("vgs")]
    current = np.zeros(SAMPLES)
    for index in range(SAMPLES):
        curve = lookup[round(float(vds[index]), 3)]
        for gate in gates:
            value = float(gate[index])
            if not vgs_axis[0] <= value <= vgs_axis[-1]:
                raise SizingError(f"the quad's gate reaches {value:.3f} V, outside the table")
            current[index] += float(np.interp(value, vgs_axis, curve)) * width
    spectrum = np.fft.rfft(current) / SAMPLES
    return float(current.mean()), float(2 * abs(spectrum[2]))


def threshold(table, temp, length, vds, finger):
    return table.at_vgs(0.5, temp=temp, length=length, vds=vds, finger=finger).vth


def gate_amplitude(stimulus, coupling, termination, gate_capacitance):
    """Peak LO on the quad's gate: the source's EMF through the coupling capacitor onto the termination."""
    omega = 2 * math.pi * stimulus.f_lo
    load = 1 / (1 / termination + 1j * omega * gate_capacitance)
    return stimulus.lo_emf * abs(load / (stimulus.source_ohm + 1 / (1j * omega * coupling) + load))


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
    """One pass of the sizing at a given quad overdrive, from the tables and the device operating points."""

    def __init__(self, spec, tables_folder, work, overdrive=QUAD_OVERDRIVE):
        self.spec = spec
        self.stimulus = benches.plan(spec)
        self.corners = corner_rows.ci(spec)
        self.tt = self.corners[0]
        self.tables = Tables(tables_folder)
        self.work = Path(work)
        self.overdrive = overdrive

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
        bias = threshold(quad_table, tt.temp, QUAD_LENGTH, DRAIN_LEVEL, QUAD_FINGER) + self.overdrive
        amplitude = self.stimulus.lo_emf / 2
        lo_coupling = 1 / (2 * math.pi * self.stimulus.f_lo * LO_COUPLING_OHM)
        for _ in range(3):
            mean, _ = quad_currents(quad_table, tt.temp, 1.0, bias, amplitude, DRAIN_LEVEL)
            quad_width = self._unit(side / mean / UNITS, QUAD_FINGER)
            gate_cap = quad_width["w"] * UNITS * quad_table.at_vgs(bias, temp=tt.temp, length=QUAD_LENGTH,
                                                                   vds=DRAIN_LEVEL, finger=QUAD_FINGER).cgg_w
            amplitude = gate_amplitude(self.stimulus, lo_coupling, self.stimulus.source_ohm, gate_cap)
        # RF coupling from the gate capacitance of the two devices on each input
        rf_gate = 2 * UNITS * rf_width["w"] * rf_point.cgg_w
        rf_coupling = RF_COUPLING_RATIO * rf_gate
        # load, IF filter and bleeder
        load_width = 1.0
        if_cap = 1 / (2 * math.pi * IF_POLE_HZ * 2 * self._parallel(LOAD_OHM, self.stimulus.load_ohm / 2))
        bleeder = self._bleeder(side, if_level)
        self.devices = {
            "quad": {**quad_width, "l": QUAD_LENGTH},
            "rf": {**rf_width, "l": RF_LENGTH},
            "bleeder": bleeder,
            "load": {"w": load_width, "l": rppd(LOAD_OHM, load_width)},
            "lo_termination": {"w": 10.0, "l": rppd(self.stimulus.source_ohm, 10.0)},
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
        return self.nmos(corner).at_id_w(current / 4 / width, temp=corner.temp, length=QUAD_LENGTH,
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
                                        self.amplitude, DRAIN_LEVEL)
        swing = abs(impedance) * second
        mean, second = quad_currents(self.nmos(tt), tt.temp, self.devices["quad"]["w"] * UNITS, self.bias_tt,
                                        self.amplitude, DRAIN_LEVEL, swing, cmath.phase(impedance))
        return {"geometry": geometry, "side": side, "drain_capacitance": drain, "gain_2flo": abs(gain),
                "modulation": abs(gain) * second / mean, "quad_modulation": second / mean,
                "peak_hz": peak(geometry, tt.temp, drain, source)[0], "swing": swing}

    def _corner_bias(self, corner):
        """vb_lo for the target modulation at the RF common source, vb_rf that holds cs_p, the IF target."""
        table = self.nmos(corner)
        width = self.devices["quad"]["w"] * UNITS
        geometry = tuple(self.devices["le"][key] for key in ("w", "s", "d", "nr_r"))
        points = self._device_points(corner, self.dc_bias(corner))
        devices_drain, source = self.admittances(corner, points)
        drain = devices_drain + cmim_capacitance(self.devices["tank_cap"]["w"])
        gain, impedance = network(2 * self.stimulus.f_lo, geometry, corner.temp, drain, source)

        def modulation(bias):
            mean, second = quad_currents(table, corner.temp, width, bias, self.amplitude, DRAIN_LEVEL)
            swing = abs(impedance) * second
            mean, second = quad_currents(table, corner.temp, width, bias, self.amplitude, DRAIN_LEVEL, swing,
                                            cmath.phase(impedance))
            return abs(gain) * second / mean, mean, swing
        # the gate must stay inside the table over the whole LO swing
        grid = table.axes[tables.GRID.index("vgs")]
        low, high = grid[0] + self.amplitude + 1e-6, grid[-1] - self.amplitude - 1e-6
        if not modulation(high)[0] < MODULATION_TARGET < modulation(low)[0]:
            raise SizingError(f"no quad bias between {low:.3f} and {high:.3f} V gives a modulation of "
                              f"{MODULATION_TARGET:g} at {corner.name}")
        vb_lo = brentq(lambda bias: modulation(bias)[0] - MODULATION_TARGET, low, high, xtol=1e-4)
        # no lower than the bias that draws the design current
        if modulation(vb_lo)[1] < CORE_CURRENT / 2:
            vb_lo = brentq(lambda bias: modulation(bias)[1] - CORE_CURRENT / 2, vb_lo, high, xtol=1e-4)
        found, mean, swing = modulation(vb_lo)
        return {"vb_lo": round(vb_lo, 4), "vb_rf": round(self.cs_level + self.corner_rf_vgs(corner, 2 * mean), 4),
                "if_target": round(IF_SHARE * corner.vdd, 4), "vb_lo_dc": round(self.dc_bias(corner, 2 * mean), 4),
                "modulation": found, "network_gain_2flo": abs(gain), "core_current": 2 * mean, "swing": swing}

    def _predict(self):
        """Gain, supply current and resonance at tt from the tables, the device points and the spiral model."""
        tt = self.tt
        points = self._device_points(tt, self.dc_bias(tt))
        drain_devices, source = self.admittances(tt, points)
        drain = drain_devices + cmim_capacitance(self.devices["tank_cap"]["w"])
        geometry = tuple(self.devices["le"][key] for key in ("w", "s", "d", "nr_r"))
        resonance, _ = peak(geometry, tt.temp, drain, source)
        gain, _ = network(2 * self.stimulus.f_lo, geometry, tt.temp, drain, source)
        # the schematic has no wiring
        bare_drain, bare_source = self.admittances(tt, points, wiring=False)
        schematic, _ = peak(geometry, tt.temp, bare_drain + cmim_capacitance(self.devices["tank_cap"]["w"]),
                            bare_source)
        bias = self.corner_bias["tt"]
        table = self.nmos(tt)
        width = self.devices["quad"]["w"] * UNITS
        mean, second = quad_currents(table, tt.temp, width, bias["vb_lo"], self.amplitude, DRAIN_LEVEL, bias["swing"])
        tail = abs(gain) * second
        # each RF device carries half its tail; gm from the table at that density
        self.cs_points = points
        rf = self.devices["rf"]
        rf_width = rf["w"] * UNITS
        if_level = IF_SHARE * tt.vdd
        _, curves = table.curves(tt.temp, RF_LENGTH, if_level - self.cs_level, self.cs_level, finger=RF_FINGER)
        x = 2 * math.pi * np.arange(SAMPLES) / SAMPLES

        def transconductance(current):
            density = current / 2 / rf_width
            if density.min() <= curves["id_w"][0]:
                raise SizingError("the RF pair's current falls below the table, the tail reverses")
            return np.interp(density, curves["id_w"], curves["gmid"]) * current / 2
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
        return {"bias": dict(bias), "cg_db": cg, "idd_ma": 2 * mean * 1e3, "resonance_hz": resonance,
                "schematic_resonance_hz": schematic,
                "network_gain_2flo": abs(gain),
                "input_share": share, "output_ohm": output, "tail_modulation": tail / mean}

    def report(self):
        return {"overdrive_v": self.overdrive, "corners": [asdict(corner) for corner in self.corners],
                "bias": self.corner_bias, "prediction": self.prediction,
                "tank": {key: (list(value) if isinstance(value, tuple) else value) for key, value in self.tank.items()},
                "tank_candidates": [{key: (list(value) if isinstance(value, tuple) else value)
                                     for key, value in choice.items()} for choice in self.tank_choices]}


def quad_loss(table, corner, gate, drain):
    """Share of its current that the quad loses at the LO peak against a VDS of SWITCH_VDS."""
    at_peak = table.at_vgs(gate, temp=corner.temp, length=QUAD_LENGTH, vds=drain, finger=QUAD_FINGER).id_w
    at_switch = table.at_vgs(gate, temp=corner.temp, length=QUAD_LENGTH, vds=SWITCH_VDS, finger=QUAD_FINGER).id_w
    return 1 - at_peak / at_switch


def misses(found, ratio_target, current_target):
    """The sizing rules that one corner's simulated figures break, in words."""
    broken = []
    if found["idd_ma"] > current_target:
        broken.append(f"core current {found['idd_ma']:.2f} mA above the target of {current_target:g} mA")
    if found["modulation"] > MODULATION_BOUND:
        broken.append(f"2f_LO modulation {found['modulation']:.2f} above {MODULATION_BOUND:g}")
    for name in ("rf", "bleeder"):
        if found[f"{name}_vds_margin_v"] < 0:
            broken.append(f"{name} out of saturation by {-found[f'{name}_vds_margin_v'] * 1e3:.0f} mV")
    if found["quad_loss"] > QUAD_LOSS_BOUND:
        broken.append(f"quad loses {found['quad_loss'] * 100:.0f} percent at the LO peak, above "
                      f"{QUAD_LOSS_BOUND * 100:.0f}")
    if found["ratio_2deg_dbc"] > ratio_target:
        broken.append(f"LO ratio {found['ratio_2deg_dbc']:.1f} dBc above the target of {ratio_target:g} dBc")
    return broken


def steering(found, ratio_target):
    """The step of a corner's quad bias after one round of its transients, in volts: up for a modulation above
    its bound, down for an LO ratio above its target while the modulation and the current keep their margins."""
    if found["modulation"] > MODULATION_BOUND:
        return BIAS_STEP
    if (found["ratio_2deg_dbc"] > ratio_target and found["modulation"] < MODULATION_BOUND - STEERING_MARGIN
            and found["idd_ma"] > STEERING_CURRENT * CORE_CURRENT * 1e3):
        return -BIAS_STEP
    return 0.0


def worst(results, key, greatest=True):
    """The corner name and value with the greatest (or least) figure under key."""
    if not results:
        raise SizingError("no corner to pick from")
    for name, found in results.items():
        if key not in found or not isinstance(found[key], (int, float)) or math.isnan(found[key]):
            raise SizingError(f"corner {name} has no figure {key}")
    name = (max if greatest else min)(results, key=lambda corner: results[corner][key])
    return name, results[name][key]


def target(spec, name):
    """The limit of a maximum row less the margin that the sizing aims for."""
    try:
        row = spec["targets"][name]
        return float(row["max"]) - float(row["margin"])
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"the specification has no targets.{name} with max and margin") from None



def _evaluate(job):
    spec, corner, bias, folder, netlists, tables_folder = job
    folder = Path(folder)
    found = benches.conv(spec, corner, bias, folder / "conv", netlists)
    found["ratio_2deg_dbc"] = benches.ratio(spec, corner, bias, folder / "ratio", netlists, 2.0)
    table = tables.load("sg13_lv_nmos", corner.process, tables_folder)
    found["quad_loss"] = quad_loss(table, corner, found["quad_peak_gate_v"], found["quad_peak_vds_v"])
    return corner.name, found


def _extra(job):
    kind, spec, corner, bias, folder, netlists = job
    if kind == "ratio_5deg":
        return kind, corner.name, benches.ratio(spec, corner, bias, folder, netlists, 5.0)
    if kind == "shorted_2deg":
        return kind, corner.name, benches.ratio(spec, corner, bias, folder, netlists, 2.0, shorted=True)
    return kind, corner.name, benches.ac(spec, corner, bias, folder, netlists)


def run(spec, tables_folder, folder=FOLDER, steer=True, workers=None):
    """Size the mixer, steer each corner's bias by transients unless steer is False, and write the record."""
    folder = Path(folder)
    work = folder / "work"
    ratio = target(spec, "lo_ratio_dbc")
    current = target(spec, "idd_ma")
    design = Design(spec, tables_folder, work)
    devices = design.size()
    report = design.report()
    report["ratio_target_dbc"] = ratio
    report["current_target_ma"] = current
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
                         Path(tables_folder)) for corner in pending]
                for name, found in pool.map(_evaluate, jobs):
                    results[name] = found
                if round_index == STEERING_ROUNDS:
                    break
                pending = []
                for corner in design.corners:
                    step = steering(results[corner.name], ratio)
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
            for kind, name, value in pool.map(_extra, extra):
                if kind == "ac":
                    report["ac_tt"] = value
                else:
                    results[name][f"{kind}_dbc"] = value
        for name, found in results.items():
            found["vb_lo"] = bias[name]["vb_lo"]
            found["misses"] = misses(found, ratio, current)
        report["bias"] = bias
        report["simulated"] = results
    record.write(devices, path, spec, generator=f"aalsize size from {spec['identity']['path']}",
                 extra={"report": report})
    return path, report


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _shorted(found):
    if "shorted_2deg_dbc" not in found:
        return "not run"
    return f"{found['shorted_2deg_dbc']:.1f}"


def summary(report, path):
    """The sizes, predictions and corner figures as Markdown tables, as `aalsize size` prints them."""
    record_values = json.loads(Path(path).read_text())["devices"]
    parts = [f"sizes written to {path}", "",
             _table(("Entry", "Values"), [(name, ", ".join(f"{key} {value:g}" for key, value in values.items()))
                                          for name, values in record_values.items()])]
    prediction = report["prediction"]
    parts += ["", _table(("Prediction at tt", "Value"), [
        ("conversion gain", f"{prediction['cg_db']:.2f} dB"), ("supply current", f"{prediction['idd_ma']:.3f} mA"),
        ("gain peak of the loaded L-section with the layout's wiring", f"{prediction['resonance_hz'] / 1e9:.3f} GHz"),
        ("the same on the schematic, without wiring", f"{prediction['schematic_resonance_hz'] / 1e9:.3f} GHz"),
        ("network current gain at 2f_LO", f"{prediction['network_gain_2flo']:.3f}"),
        ("2f_LO modulation into the RF pair", f"{prediction['tail_modulation']:.3f}")])]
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
        parts.append(f"LO-ratio target {report['ratio_target_dbc']:g} dBc")
        windows = report["windows"]
        parts.append("conversion transient: {:.4g} ns settling and a {:.4g} ns window on a grid of {:.4g} ns; "
                     "LO-distortion transient: {:.4g} ns and {:.4g} ns on a grid of {:.4g} ns".format(
                         *(value * 1e9 for value in (*windows["conversion_s"], windows["conversion_grid_s"],
                                                     *windows["ratio_s"], windows["ratio_grid_s"]))))
    else:
        parts.append("no transient steering (--no-steer)")
    return "\n".join(parts)
