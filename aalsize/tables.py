"""gm/ID tables of the kit's low-voltage MOS devices, one ngspice model load per cornerMOSlv corner."""
import math
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead

from aalsize import ngspice
from aalsize.netlist import render
from aalsize.spec import ROOT

KIT = ngspice.KIT
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# the lengths that the sizing, the plots and the tests read; each costs one instance per finger width
LENGTHS = (0.13, 0.25, 0.5, 1.0)
TEMPERATURES = (-40, -20, 0, 27, 55, 85, 125)
SOURCE_BODY = (0.0, 0.2, 0.4, 0.6)
GATE = {"start": 0.0, "stop": 1.325, "step": 0.025}
DRAIN = {"start": 0.04, "stop": 1.32, "step": 0.04}
# At one bias PSP's ID/W rises nearly threefold from 1 um to 20 um fingers, so the finger widths that the
# sizing may choose are an axis. Every instance has FINGERS fingers and each figure is divided by its own width.
FINGER_WIDTHS = (2.0, 5.0)
FINGERS = 2
# PSP's cgg, cgs and cgd are intrinsic; the overlap capacitances cgsol and cgdol are reported apart
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "vth", "vdss")
MAGNITUDES = ("ids", "gm", "gds", "vth", "vdss")
GRID = ("finger_um", "l_um", "temp_c", "vsb", "vds", "vgs")
# Below threshold the current grows by about e for every n kT/q of gate voltage and falls steeply with cold, so a
# linear blend between grid points overstates it by tens of percent. The currents and conductances per width are
# therefore blended in their logarithm along every axis, and the other figures as they are.
LOGARITHMIC = {"id_w": "ids", "gm_w": "gm", "gds_w": "gds"}
LINEAR = ("vth", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cjd_w")
COLUMNS = GRID + QUANTITIES
FOLDER = ROOT / "build" / "tables"
# every fourth VDS and 0.6 V, which keep the slice with both finger widths near 0.6 MB
SLICE = {"device": "sg13_lv_nmos", "corner": "tt", "finger_widths": FINGER_WIDTHS, "lengths": (0.13, 0.5), "temp": 27,
         "vsb": (0.0, 0.2), "vds": tuple(sorted({0.6, *(round(0.04 + 0.16 * index, 2) for index in range(9))}))}
PLOT_LENGTHS = (0.13, 0.25, 0.5, 1.0)
PLOT_DRAIN = 0.6
PLOT_FINGER = 5.0
# a lookup closer than this to a grid edge is taken as on it
EDGE = 1e-9


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    gmid: float
    id_w: float
    ft: float
    gm_gds: float
    vth: float
    vdsat: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cjd_w: float


def derive(found):
    """gm/ID, fT and gm/gds from the blended gm, ID, gds and gate capacitance, so that they stay consistent."""
    gm_w, id_w, gds_w = found.pop("gm_w"), found["id_w"], found.pop("gds_w")
    return {**found, "gmid": gm_w / id_w, "ft": gm_w / (2 * math.pi * found["cgg_w"]), "gm_gds": gm_w / gds_w}


def parabola_slope(grid, nodes, at):
    """The weights that give the slope at grid[at] of the parabola through three grid points."""
    x = grid[list(nodes)]
    weights = []
    for j in range(3):
        others = [x[k] for k in range(3) if k != j]
        weights.append(((grid[at] - others[0]) + (grid[at] - others[1]))
                       / ((x[j] - others[0]) * (x[j] - others[1])))
    return dict(zip(nodes, weights))


def hermite(grid, lower):
    """Indices and the matrix that turn the cubic Hermite basis into weights between grid[lower] and grid[lower + 1].

    The slope at each end is that of the parabola through that point and its neighbours, so the blend is exact for
    a parabola on an uneven grid. Against a straight blend of the logarithm it cuts the error between grid
    temperatures several times over, and halves it at the lowest VDS, where in triode the logarithm of the current
    bends sharply. On an axis of two points the slope is the chord's, which makes the blend straight.
    """
    upper = lower + 1
    # one row per grid point, of its weights on h00, h10, h01 and h11
    rows = {lower: [1.0, 0.0, 0.0, 0.0], upper: [0.0, 0.0, 1.0, 0.0]}
    step = grid[upper] - grid[lower]
    for at, basis in ((lower, 1), (upper, 3)):
        if len(grid) < 3:
            slopes = {lower: -1 / step, upper: 1 / step}
        else:
            first = min(max(at - 1, 0), len(grid) - 3)
            slopes = parabola_slope(grid, (first, first + 1, first + 2), at)
        for index, weight in slopes.items():
            rows.setdefault(index, [0.0] * 4)[basis] += step * weight
    indices = sorted(rows)
    return np.array(indices), np.array([rows[index] for index in indices]).T


def hermite_basis(fraction):
    f = fraction
    return np.array([2 * f**3 - 3 * f**2 + 1, f**3 - 2 * f**2 + f, -2 * f**3 + 3 * f**2, f**3 - f**2])


def kit_root(kit):
    try:
        return ngspice.kit_root(kit)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None


def file_name(device, corner):
    return f"{device}_{corner}.csv"


def deck(device, corner):
    sign = -1 if device.endswith("pmos") else 1
    runs = [{"temp": temp, "vb": round(-sign * body, 6), "raw": f"t{index}.raw"}
            for index, (temp, body) in enumerate((t, b) for t in TEMPERATURES for b in SOURCE_BODY)]
    instances = [{"finger": finger, "length": length, "width": f"{finger * FINGERS:g}u", "fingers": FINGERS}
                 for finger in FINGER_WIDTHS for length in LENGTHS]
    sweep = lambda grid: {key: round(sign * value, 6) for key, value in grid.items()}  # noqa: E731
    text = render("tables.spice.j2", device=device, corner=corner, instances=instances, quantities=QUANTITIES,
                  runs=runs, vg=sweep(GATE), vd=sweep(DRAIN))
    return text, runs, instances


def trace(raw, name):
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in raw.get_trace_names():
            return np.asarray(raw.get_trace(candidate).get_wave(), dtype=float)
    raise TableError(f"{name} is missing from {raw.raw_filename}")


def simulate(device, corner, folder, kit=KIT):
    """Run one corner of one device in its own folder and return its table as a frame."""
    kit_root(kit)
    if device not in DEVICES:
        raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    text, runs, instances = deck(device, corner)
    try:
        paths = ngspice.run(text, folder, [run_values["raw"] for run_values in runs], kit)
    except ngspice.SimulationError as error:
        raise TableError(f"{device} at {corner}: {error}") from None
    # spicelib reads the whole file again for each trace that was not asked for when it opened the file
    raws = [RawRead(str(path), traces_to_read="*", verbose=False) for path in paths]
    frames = []
    for index, instance in enumerate(instances):
        for run_values, raw in zip(runs, raws):
            gate, drain = np.abs(trace(raw, "v(g)")), np.abs(trace(raw, "v(d)"))
            values = {name: trace(raw, f"@n.x{index}.n{device}[{name}]") for name in QUANTITIES}
            # the pmos reports its currents, gm and threshold with either sign; capacitances keep theirs
            for name in MAGNITUDES:
                values[name] = np.abs(values[name])
            frames.append(pd.DataFrame({"finger_um": instance["finger"], "l_um": instance["length"],
                                        "temp_c": run_values["temp"], "vsb": abs(run_values["vb"]),
                                        "vds": drain.round(6), "vgs": gate.round(6), **values}))
    return pd.concat(frames, ignore_index=True)[list(COLUMNS)]


def header(device, corner, generator, fingers=FINGERS):
    return f"# generated by {generator} device={device} corner={corner} fingers={fingers}\n"


def write(frame, path, device, corner, generator="aalsize.tables (make tables)", fingers=FINGERS):
    """The text of pandas' to_csv(index=False, float_format="%.6g") in a quarter of its time."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    line = ",".join(["%.6g"] * len(frame.columns)) + "\n"
    with path.open("w") as file:
        file.write(header(device, corner, generator, fingers))
        file.write(",".join(frame.columns) + "\n")
        file.writelines(map(line.__mod__, map(tuple, frame.to_numpy(dtype=float).tolist())))
    return path


def job(device, corner, folder, kit):
    frame = simulate(device, corner, folder / "run" / f"{device}_{corner}", kit)
    return write(frame, folder / file_name(device, corner), device, corner)


def build(folder=FOLDER, kit=KIT, devices=DEVICES, corners=CORNERS, workers=None):
    """Simulate every device at every corner, one ngspice run per worker process, and write one CSV each."""
    kit_root(kit)
    folder = Path(folder)
    jobs = [(device, corner) for corner in corners for device in devices]
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, device, corner, folder, kit) for device, corner in jobs]
        return [future.result() for future in futures]


class Table:
    """One device at one corner, on a full grid of finger width, length, temperature, VSB, VDS and VGS."""

    def __init__(self, frame, device, corner, fingers=FINGERS, source="table"):
        self.device, self.corner, self.fingers, self.source = device, corner, fingers, source
        missing = [name for name in COLUMNS if name not in frame.columns]
        if missing:
            raise TableError(f"{source}: column {', '.join(missing)} is missing")
        frame = frame[list(COLUMNS)]
        try:
            frame = frame.astype(float)
        except (TypeError, ValueError) as error:
            raise TableError(f"{source}: a value is not a number ({error})") from None
        if frame.isna().any().any() or not np.isfinite(frame.to_numpy()).all():
            raise TableError(f"{source}: a value is empty or not finite")
        self.axes = [np.unique(frame[name].to_numpy()) for name in GRID]
        shape = tuple(len(axis) for axis in self.axes)
        if len(frame) != math.prod(shape) or frame.duplicated(list(GRID)).any():
            raise TableError(f"{source}: {len(frame)} rows do not fill the grid of {' x '.join(map(str, shape))}")
        if any(len(axis) < 2 for axis in self.axes[3:]):
            raise TableError(f"{source}: VSB, VDS and VGS each need two values or more")
        if self.axes[0][0] <= 0 or fingers < 1:
            raise TableError(f"{source}: a finger width or the finger count is not positive")
        frame = frame.sort_values(list(GRID))
        values = {name: frame[name].to_numpy().reshape(shape) for name in QUANTITIES}
        # each row divided by the width of its own instance
        width = (self.axes[0] * fingers).reshape((-1,) + (1,) * (len(GRID) - 1))
        gate = values["cgg"] + values["cgsol"] + values["cgdol"]
        if any((values[name] <= 0).any() for name in ("ids", "gm", "gds")) or (gate <= 0).any():
            raise TableError(f"{source}: a drain current, gm, gds or gate capacitance is not positive")
        figures = {
            "vth": values["vth"],
            "vdsat": values["vdss"],
            "cgg_w": gate / width,
            "cgs_w": (values["cgs"] + values["cgsol"]) / width,
            "cgd_w": (values["cgd"] + values["cgdol"]) / width,
            "cjd_w": values["cjd"] / width,
            **{name: np.log(values[quantity] / width) for name, quantity in LOGARITHMIC.items()},
        }
        # every figure in one array, so that a lookup gathers and blends them all at once
        self.figures = np.stack([figures[name] for name in LINEAR + tuple(LOGARITHMIC)], axis=-2)
        self.blends = {axis: [hermite(self.axes[GRID.index(axis)], lower)
                              for lower in range(len(self.axes[GRID.index(axis)]) - 1)]
                       for axis in ("temp_c", "vsb", "vds")}

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}; make tables writes it")
        with path.open() as file:
            first = file.readline()
        fields = dict(re.findall(r"(\w+)=(\S+)", first))
        if not first.startswith("# generated by aalsize.tables") or not {"device", "corner", "fingers"} <= fields.keys():
            raise TableError(f"{path}: the first line does not name its generator, device, corner and fingers")
        try:
            frame = pd.read_csv(path, comment="#")
            fingers = int(fields["fingers"])
        except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise TableError(f"{path}: {error}") from None
        return cls(frame, fields["device"], fields["corner"], fingers, source=str(path))

    def _index(self, axis, value, name, unit):
        grid = self.axes[GRID.index(axis)]
        match = np.flatnonzero(np.abs(grid - value) < EDGE)
        if len(match) != 1:
            raise TableError(f"{self.source}: {name} {value:.10g} {unit} is not in the table "
                             f"({', '.join(f'{v:g}' for v in grid)} {unit})")
        return int(match[0])

    def _bracket(self, axis, value, name):
        grid = self.axes[GRID.index(axis)]
        if not grid[0] - EDGE <= value <= grid[-1] + EDGE:
            raise TableError(f"{self.source}: {name} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
        upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
        fraction = float(np.clip((value - grid[upper - 1]) / (grid[upper] - grid[upper - 1]), 0.0, 1.0))
        return upper - 1, fraction

    def _weights(self, axis, value, name):
        """The grid points that a value on an axis is blended from, and their weights."""
        lower, fraction = self._bracket(axis, value, name)
        indices, matrix = self.blends[axis][lower]
        return indices, hermite_basis(fraction) @ matrix

    def curves(self, temp, length, vds, vsb=0.0, *, finger):
        """Every figure against VGS at one bias, blended between grid points of temperature, VDS and VSB."""
        fi = self._index("finger_um", finger, "finger width", "um")
        li = self._index("l_um", length, "L", "um")
        if len(self.axes[GRID.index("temp_c")]) == 1:
            temps = np.array([self._index("temp_c", temp, "temperature", "C")]), np.ones(1)
        else:
            temps = self._weights("temp_c", temp, "temperature")
        bodies, drains = self._weights("vsb", vsb, "VSB"), self._weights("vds", vds, "VDS")
        gathered = self.figures[fi, li][np.ix_(temps[0], bodies[0], drains[0])]
        blended = np.tensordot(np.multiply.outer(np.multiply.outer(temps[1], bodies[1]), drains[1]), gathered, axes=3)
        found = dict(zip(LINEAR, blended[: len(LINEAR)]))
        found.update(zip(LOGARITHMIC, np.exp(blended[len(LINEAR):])))
        return self.axes[GRID.index("vgs")], derive(found)

    @staticmethod
    def _point(vgs, found, lower, fraction):
        """The figures a fraction of the way from one VGS point to the next, the currents in their logarithm."""
        def linear(array):
            return float(array[lower] + fraction * (array[lower + 1] - array[lower]))

        def logarithmic(array):
            return float(array[lower] * (array[lower + 1] / array[lower]) ** fraction)

        blended = {name: linear(found[name]) for name in LINEAR}
        # gm and gds from the derived figures at the two points, so that every lookup sees the same curves
        id_w = found["id_w"]
        gm_w = found["gmid"] * id_w
        blended.update(id_w=logarithmic(id_w), gm_w=logarithmic(gm_w), gds_w=logarithmic(gm_w / found["gm_gds"]))
        return Point(vgs=linear(vgs), **derive(blended))

    def at_vgs(self, vgs, temp, length, vds, vsb=0.0, *, finger):
        grid, found = self.curves(temp, length, vds, vsb, finger=finger)
        lower, fraction = self._bracket("vgs", vgs, "VGS")
        return self._point(grid, found, lower, fraction)

    def at_gmid(self, gmid, temp, length, vds, vsb=0.0, *, finger):
        """The bias in strong or moderate inversion, on the falling side of the gm/ID curve."""
        grid, found = self.curves(temp, length, vds, vsb, finger=finger)
        curve = found["gmid"]
        peak = int(np.argmax(curve))
        if not curve[-1] <= gmid <= curve[peak]:
            raise TableError(f"{self.source}: gm/ID {gmid:g} is outside the table at {finger:g} um fingers, "
                             f"L {length:g}, VDS {vds:g}, "
                             f"VSB {vsb:g}, {temp:g} C ({curve[-1]:.3g} to {curve[peak]:.3g})")
        upper = peak + int(np.argmax(curve[peak:] <= gmid))
        if upper == peak:
            return self._point(grid, found, max(peak - 1, 0), 1.0 if peak else 0.0)
        # gm and ID are each geometric between VGS points, and so is their ratio
        fraction = math.log(curve[upper - 1] / gmid) / math.log(curve[upper - 1] / curve[upper])
        return self._point(grid, found, upper - 1, fraction)

    def at_id_w(self, id_w, temp, length, vds, vsb=0.0, *, finger):
        grid, found = self.curves(temp, length, vds, vsb, finger=finger)
        curve = found["id_w"]
        if not curve[0] <= id_w <= curve[-1]:
            raise TableError(f"{self.source}: ID/W {id_w:g} A/um is outside the table at {finger:g} um fingers, "
                             f"L {length:g}, VDS {vds:g}, "
                             f"VSB {vsb:g}, {temp:g} C ({curve[0]:.3g} to {curve[-1]:.3g})")
        upper = int(np.argmax(curve >= id_w))
        if upper == 0:
            return self._point(grid, found, 0, 0.0)
        fraction = math.log(id_w / curve[upper - 1]) / math.log(curve[upper] / curve[upper - 1])
        return self._point(grid, found, upper - 1, fraction)


def load(device, corner, folder=FOLDER):
    table = Table.read(Path(folder) / file_name(device, corner))
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{table.source} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


def write_slice(folder, path, device, corner, finger_widths, lengths, temp, vsb, vds):
    """Cut a small slice out of a built table, for the tests."""
    table = load(device, corner, folder)
    frame = pd.read_csv(table.source, comment="#")
    keep = (frame["finger_um"].isin(finger_widths) & frame["l_um"].isin(lengths) & (frame["temp_c"] == temp)
            & frame["vsb"].isin(vsb) & np.isin(frame["vds"].round(6), np.round(vds, 6)))
    generator = f"aalsize.tables.write_slice (make tables-slice) from {Path(table.source).name}"
    return write(frame[keep], path, device, corner, generator, table.fingers)


def plot_corner(folder, doc, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # a fixed layout, since constrained_layout draws every figure twice
    figure, axes = plt.subplots(2, 2, figsize=(10, 8))
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.07, top=0.91, hspace=0.32, wspace=0.22)
    for row, device in enumerate(DEVICES):
        table = load(device, corner, folder)
        for length in PLOT_LENGTHS:
            _, found = table.curves(27, length, PLOT_DRAIN, finger=PLOT_FINGER)
            # only the branch above the gm/ID peak, the one that at_gmid answers on
            branch = slice(int(np.argmax(found["gmid"])), None)
            gmid = found["gmid"][branch]
            axes[row, 0].semilogy(gmid, found["id_w"][branch] * 1e6, label=f"L {length:g} um")
            axes[row, 1].semilogy(gmid, found["ft"][branch] / 1e9, label=f"L {length:g} um")
        axes[row, 0].set(xlabel="gm/ID (1/V)", ylabel="ID/W (uA/um)", title=f"{device}, mos_{corner}, 27 C")
        axes[row, 1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title=f"{device}, mos_{corner}, 27 C")
        for axis in axes[row]:
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=8)
    figure.suptitle(f"|VDS| = {PLOT_DRAIN:g} V, VSB = 0, {FINGERS} fingers of {PLOT_FINGER:g} um")
    path = Path(doc) / f"tables_{corner}.png"
    figure.savefig(path, dpi=80, metadata={"Software": "aalsize.tables (make tables)",
                                           "Description": "generated by make tables from build/tables"})
    plt.close(figure)
    return path


def plot(folder=FOLDER, doc=ROOT / "doc", corners=CORNERS, workers=None):
    """gm/ID against ID/W and fT against gm/ID at 27 C, one PNG per corner, the corners drawn in parallel."""
    workers = workers or min(len(corners), len(os.sched_getaffinity(0)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(plot_corner, [folder] * len(corners), [doc] * len(corners), corners))


def benchmark(folder=FOLDER, kit=KIT, plots=None, count=10_000):
    """Wall time of a whole build with its plots, as make tables runs it, and of 10,000 gm/ID lookups."""
    started = time.perf_counter()
    build(folder, kit)
    if plots:
        plot(folder, plots)
    built = time.perf_counter() - started
    table = load("sg13_lv_nmos", "tt", folder)
    targets = np.linspace(6.0, 18.0, count)
    drains = np.linspace(0.2, 1.2, count)
    started = time.perf_counter()
    for gmid, vds in zip(targets, drains):
        table.at_gmid(gmid, 27, 0.13, vds, 0.1, finger=FINGER_WIDTHS[0])
    looked = time.perf_counter() - started
    workers = min(len(CORNERS) * len(DEVICES), len(os.sched_getaffinity(0)))
    return {"build_s": built, "workers": workers, "lookups": count, "lookup_s": looked}
