"""gm/ID tables of the kit's low-voltage MOS devices, one ngspice model load per cornerMOSlv corner."""
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead

from aalsize.netlist import render
from aalsize.spec import ROOT

KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0)
TEMPERATURES = (-40, 27, 125)
SOURCE_BODY = (0.0, 0.2, 0.4, 0.6)
GATE = {"start": 0.0, "stop": 1.325, "step": 0.025}
DRAIN = {"start": 0.04, "stop": 1.32, "step": 0.04}
# 5 um fingers, near the unit devices of the mixer; every figure is divided by the width
WIDTH = 10.0
FINGERS = 2
# PSP's cgg, cgs and cgd are intrinsic; the overlap capacitances cgsol and cgdol are reported apart
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "vth", "vdss")
MAGNITUDES = ("ids", "gm", "gds", "vth", "vdss")
GRID = ("l_um", "temp_c", "vsb", "vds", "vgs")
COLUMNS = GRID + QUANTITIES
FOLDER = ROOT / "build" / "tables"
SLICE = {"device": "sg13_lv_nmos", "corner": "tt", "lengths": (0.13, 0.5), "temp": 27, "vsb": (0.0, 0.2),
         "vds": tuple(round(0.04 + 0.08 * index, 2) for index in range(17))}
PLOT_LENGTHS = (0.13, 0.25, 0.5, 1.0)
PLOT_DRAIN = 0.6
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


def kit_root(kit):
    if kit != KIT:
        raise TableError(f"kit {kit!r} is not on this machine; the tables know {KIT} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    models = root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise TableError(f"no {models.name} under {root}")
    return root


def file_name(device, corner):
    return f"{device}_{corner}.csv"


def deck(device, corner):
    sign = -1 if device.endswith("pmos") else 1
    runs = [{"temp": temp, "vb": round(-sign * body, 6), "raw": f"t{index}.raw"}
            for index, (temp, body) in enumerate((t, b) for t in TEMPERATURES for b in SOURCE_BODY)]
    sweep = lambda grid: {key: round(sign * value, 6) for key, value in grid.items()}  # noqa: E731
    text = render("tables.spice.j2", device=device, corner=corner, lengths=LENGTHS, width=WIDTH, fingers=FINGERS,
                  quantities=QUANTITIES, runs=runs, vg=sweep(GATE), vd=sweep(DRAIN))
    return text, runs


def trace(raw, name):
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in raw.get_trace_names():
            return np.asarray(raw.get_trace(candidate).get_wave(), dtype=float)
    raise TableError(f"{name} is missing from {raw.raw_filename}")


def simulate(device, corner, folder, kit=KIT):
    """Run one corner of one device in its own folder and return its table as a frame."""
    root = kit_root(kit)
    if device not in DEVICES:
        raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, runs = deck(device, corner)
    (folder / "deck.cir").write_text(text)
    shutil.copy(root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice is not installed")
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TableError(f"ngspice failed on {device} at {corner} (exit {run.returncode}), see {folder / 'ngspice.log'}")
    frames = []
    for run_values in runs:
        path = folder / run_values["raw"]
        if not path.is_file():
            raise TableError(f"ngspice wrote no {path}, see {folder / 'ngspice.log'}")
        raw = RawRead(str(path), verbose=False)
        gate, drain = np.abs(trace(raw, "v(g)")), np.abs(trace(raw, "v(d)"))
        for index, length in enumerate(LENGTHS):
            values = {name: trace(raw, f"@n.x{index}.n{device}[{name}]") for name in QUANTITIES}
            # the pmos reports its currents, gm and threshold with either sign; capacitances keep theirs
            for name in MAGNITUDES:
                values[name] = np.abs(values[name])
            frames.append(pd.DataFrame({"l_um": length, "temp_c": run_values["temp"],
                                        "vsb": abs(run_values["vb"]), "vds": drain.round(6),
                                        "vgs": gate.round(6), **values}))
    return pd.concat(frames, ignore_index=True)[list(COLUMNS)]


def header(device, corner, generator):
    return f"# generated by {generator} device={device} corner={corner} width_um={WIDTH:g} fingers={FINGERS}\n"


def write(frame, path, device, corner, generator="aalsize.tables (make tables)"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as file:
        file.write(header(device, corner, generator))
        frame.to_csv(file, index=False, float_format="%.6g")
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
    """One device at one corner, on a full grid of length, temperature, VSB, VDS and VGS."""

    def __init__(self, frame, device, corner, width, fingers=FINGERS, source="table"):
        self.device, self.corner, self.width, self.fingers, self.source = device, corner, width, fingers, source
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
        if any(len(axis) < 2 for axis in self.axes[2:]):
            raise TableError(f"{source}: VSB, VDS and VGS each need two values or more")
        frame = frame.sort_values(list(GRID))
        values = {name: frame[name].to_numpy().reshape(shape) for name in QUANTITIES}
        gate = values["cgg"] + values["cgsol"] + values["cgdol"]
        if (values["ids"] <= 0).any() or (values["gds"] <= 0).any() or (gate <= 0).any():
            raise TableError(f"{source}: a drain current, gds or gate capacitance is not positive")
        self.values = {
            "gmid": values["gm"] / values["ids"],
            "id_w": values["ids"] / width,
            "ft": values["gm"] / (2 * math.pi * gate),
            "gm_gds": values["gm"] / values["gds"],
            "vth": values["vth"],
            "vdsat": values["vdss"],
            "cgg_w": gate / width,
            "cgs_w": (values["cgs"] + values["cgsol"]) / width,
            "cgd_w": (values["cgd"] + values["cgdol"]) / width,
            "cjd_w": values["cjd"] / width,
        }
        self.gm_w = values["gm"] / width

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}; make tables writes it")
        with path.open() as file:
            first = file.readline()
        fields = dict(re.findall(r"(\w+)=(\S+)", first))
        if not first.startswith("# generated by aalsize.tables") or not {"device", "corner", "width_um"} <= fields.keys():
            raise TableError(f"{path}: the first line does not name its generator, device, corner and width")
        try:
            frame = pd.read_csv(path, comment="#")
            width = float(fields["width_um"])
            fingers = int(fields.get("fingers", FINGERS))
        except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise TableError(f"{path}: {error}") from None
        return cls(frame, fields["device"], fields["corner"], width, fingers, source=str(path))

    def _index(self, axis, value, name):
        grid = self.axes[GRID.index(axis)]
        match = np.flatnonzero(np.abs(grid - value) < EDGE)
        if len(match) != 1:
            raise TableError(f"{self.source}: {name} {value:g} is not in the table ({', '.join(f'{v:g}' for v in grid)})")
        return int(match[0])

    def _bracket(self, axis, value, name):
        grid = self.axes[GRID.index(axis)]
        if not grid[0] - EDGE <= value <= grid[-1] + EDGE:
            raise TableError(f"{self.source}: {name} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
        upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
        fraction = float(np.clip((value - grid[upper - 1]) / (grid[upper] - grid[upper - 1]), 0.0, 1.0))
        return upper - 1, fraction

    def curves(self, temp, length, vds, vsb=0.0):
        """Every figure against VGS at one bias, bilinear in VDS and VSB between grid points."""
        li, ti = self._index("l_um", length, "L"), self._index("temp_c", temp, "temperature")
        bi, bf = self._bracket("vsb", vsb, "VSB")
        di, df = self._bracket("vds", vds, "VDS")
        weights = (((bi, di), (1 - bf) * (1 - df)), ((bi, di + 1), (1 - bf) * df),
                   ((bi + 1, di), bf * (1 - df)), ((bi + 1, di + 1), bf * df))

        def blend(array):
            return sum(weight * array[li, ti, b, d] for (b, d), weight in weights if weight)

        found = {name: blend(array) for name, array in self.values.items()}
        # gm/ID and fT are blended through gm, ID and cgg so that a bias between grid points stays consistent
        gm_w, id_w, cgg_w = blend(self.gm_w), found["id_w"], found["cgg_w"]
        found["gmid"] = gm_w / id_w
        found["ft"] = gm_w / (2 * math.pi * cgg_w)
        return self.axes[GRID.index("vgs")], found

    @staticmethod
    def _point(vgs, found, lower, fraction):
        def at(array):
            return float(array[lower] + fraction * (array[lower + 1] - array[lower]))
        return Point(vgs=at(vgs), **{name: at(array) for name, array in found.items()})

    def at_vgs(self, vgs, temp, length, vds, vsb=0.0):
        grid, found = self.curves(temp, length, vds, vsb)
        lower, fraction = self._bracket("vgs", vgs, "VGS")
        return self._point(grid, found, lower, fraction)

    def at_gmid(self, gmid, temp, length, vds, vsb=0.0):
        """The bias in strong or moderate inversion, on the falling side of the gm/ID curve."""
        grid, found = self.curves(temp, length, vds, vsb)
        curve = found["gmid"]
        peak = int(np.argmax(curve))
        if not curve[-1] <= gmid <= curve[peak]:
            raise TableError(f"{self.source}: gm/ID {gmid:g} is outside the table at L {length:g}, VDS {vds:g}, "
                             f"VSB {vsb:g}, {temp:g} C ({curve[-1]:.3g} to {curve[peak]:.3g})")
        upper = peak + int(np.argmax(curve[peak:] <= gmid))
        if upper == peak:
            return self._point(grid, found, max(peak - 1, 0), 1.0 if peak else 0.0)
        fraction = (curve[upper - 1] - gmid) / (curve[upper - 1] - curve[upper])
        return self._point(grid, found, upper - 1, fraction)

    def at_id_w(self, id_w, temp, length, vds, vsb=0.0):
        grid, found = self.curves(temp, length, vds, vsb)
        curve = found["id_w"]
        if not curve[0] <= id_w <= curve[-1]:
            raise TableError(f"{self.source}: ID/W {id_w:g} A/um is outside the table at L {length:g}, VDS {vds:g}, "
                             f"VSB {vsb:g}, {temp:g} C ({curve[0]:.3g} to {curve[-1]:.3g})")
        upper = int(np.argmax(curve >= id_w))
        if upper == 0:
            return self._point(grid, found, 0, 0.0)
        fraction = (id_w - curve[upper - 1]) / (curve[upper] - curve[upper - 1])
        return self._point(grid, found, upper - 1, fraction)


def load(device, corner, folder=FOLDER):
    table = Table.read(Path(folder) / file_name(device, corner))
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{table.source} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


def write_slice(folder, path, device, corner, lengths, temp, vsb, vds):
    """Cut a small slice out of a built table, for the tests."""
    table = Path(folder) / file_name(device, corner)
    if not table.is_file():
        raise TableError(f"no table at {table}; make tables writes it")
    fields = dict(re.findall(r"(\w+)=(\S+)", table.open().readline()))
    frame = pd.read_csv(table, comment="#")
    keep = (frame["l_um"].isin(lengths) & (frame["temp_c"] == temp) & frame["vsb"].isin(vsb)
            & np.isin(frame["vds"].round(6), np.round(vds, 6)))
    generator = f"aalsize.tables.write_slice (make tables-slice) from {table.name}"
    return write(frame[keep], path, fields["device"], fields["corner"], generator)


def plot(folder=FOLDER, doc=ROOT / "doc", corners=CORNERS):
    """gm/ID against ID/W and fT against gm/ID at 27 C, one PNG per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for corner in corners:
        figure, axes = plt.subplots(2, 2, figsize=(10, 8), constrained_layout=True)
        for row, device in enumerate(DEVICES):
            table = load(device, corner, folder)
            for length in PLOT_LENGTHS:
                _, found = table.curves(27, length, PLOT_DRAIN)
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
        figure.suptitle(f"|VDS| = {PLOT_DRAIN:g} V, VSB = 0, W = {WIDTH:g} um in {FINGERS} fingers")
        path = Path(doc) / f"tables_{corner}.png"
        figure.savefig(path, dpi=80, metadata={"Software": "aalsize.tables (make tables)",
                                               "Description": "generated by make tables from build/tables"})
        plt.close(figure)
        written.append(path)
    return written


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
        table.at_gmid(gmid, 27, 0.13, vds, 0.1)
    looked = time.perf_counter() - started
    workers = min(len(CORNERS) * len(DEVICES), len(os.sched_getaffinity(0)))
    return {"build_s": built, "workers": workers, "lookups": count, "lookup_s": looked}
