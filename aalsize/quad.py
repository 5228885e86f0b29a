"""The LO quad alone in ngspice, for the LO-distortion study of aalsize.theory."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from aalsize import ngspice, theory
from aalsize.measure import spectrum
from aalsize.netlist import render

ERRORS_DEGREES = (1.0, 2.0, 5.0)
# whole LO periods simulated, and the last ones taken for the FFT
PERIODS = 4
WINDOW = 2
STEPS_PER_PERIOD = 400


@dataclass(frozen=True)
class Point:
    """A bias of the quad: every gate at bias + amplitude cos(x + phase), every drain at drain."""
    name: str
    length: float
    bias: float
    amplitude: float
    drain: float = 0.8
    width: float = 10.0
    fingers: int = 2
    corner: str = "tt"


# Every device conducts through the whole cycle and is long enough to follow the square law closely.
SQUARE_LAW = Point("all on, L 1 um", length=1.0, bias=0.8, amplitude=0.1)
# The LO drive of the first sizing, 0 dBm into a 50 ohm termination, on the shortest device near its threshold.
DRIVEN = Point("0 dBm drive, L 0.13 um", length=0.13, bias=0.45, amplitude=0.315)


def phases_degrees(error_degrees, on="lo_180"):
    """The sine phase of each source in degrees, so that each gate follows cos(x + phase)."""
    found = {}
    for name, ideal in theory.IDEAL_PHASES.items():
        found[name] = math.degrees(float(ideal)) + 90.0 + (error_degrees if name == on else 0.0)
    return found


def simulate(point, error_degrees, folder, frequency, kit=ngspice.KIT):
    """f_LO over 2f_LO power ratio of Ie1 - Ie2 from a transient of the quad, by coherent FFT."""
    period = 1 / frequency
    deck = render("lo_quad.spice.j2", corner=point.corner, drain=point.drain, bias=point.bias,
                  amplitude=point.amplitude, frequency=f"{frequency:.10g}", phases=phases_degrees(error_degrees),
                  width=point.width, length=point.length, fingers=point.fingers,
                  step=f"{period / STEPS_PER_PERIOD:.6g}", stop=f"{PERIODS * period:.10g}")
    raw_path, = ngspice.run(deck, folder, ["quad.raw"], kit)
    raw = RawRead(str(raw_path), verbose=False)
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    current = np.asarray(raw.get_trace("i(ve_n)").get_wave(), dtype=float) - \
        np.asarray(raw.get_trace("i(ve_p)").get_wave(), dtype=float)
    stop = PERIODS * period
    first, second = spectrum.tones(time, current, (frequency, 2 * frequency), stop - WINDOW * period, stop)
    return abs(first) ** 2 / abs(second) ** 2


def overdrive(point, folder, kit=ngspice.KIT):
    """The square-law Delta V that gives the device's own first and second derivative of ID at its bias."""
    step = 0.005
    deck = render("square_law.spice.j2", corner=point.corner, drain=point.drain, bias=point.bias,
                  width=point.width, length=point.length, fingers=point.fingers,
                  start=f"{point.bias - 10 * step:.4f}", stop=f"{point.bias + 10 * step:.4f}", step=step)
    raw_path, = ngspice.run(deck, folder, ["sweep.raw"], kit)
    raw = RawRead(str(raw_path), verbose=False)
    gate = np.asarray(raw.get_trace("v(g)").get_wave(), dtype=float)
    current = -np.asarray(raw.get_trace("i(vd)").get_wave(), dtype=float)
    fit = np.polynomial.Polynomial.fit(gate - point.bias, current, 4).convert()
    first, second = fit.deriv(1)(0.0), fit.deriv(2)(0.0)
    # I = K (Delta V + v)^2 has I' = 2 K Delta V and I'' = 2 K at v = 0
    return float(first / second)


def study(folder, frequency, points=(SQUARE_LAW, DRIVEN), errors=ERRORS_DEGREES, kit=ngspice.KIT):
    """One row per point and phase error, with the simulated ratio and the derivation's prediction.

    The closed forms hold only while every device conducts through the cycle, Delta V >= a/2, and are NaN below.
    """
    folder = Path(folder)
    rows = []
    for index, point in enumerate(points):
        delta_v = overdrive(point, folder / f"point{index}_fit", kit)
        for error in errors:
            simulated = simulate(point, error, folder / f"point{index}_{error:g}deg", frequency, kit)
            radians = math.radians(error)
            rows.append({
                "point": point.name, "error_deg": error, "delta_v": delta_v, "a": 2 * point.amplitude,
                "simulated_dbc": theory.decibels(simulated),
                "square_law_dbc": theory.decibels(theory.single_phase_ratio(delta_v, 2 * point.amplitude, radians))
                if delta_v >= point.amplitude else math.nan,
                "rectified_dbc": theory.decibels(theory.rectified_ratio(delta_v, 2 * point.amplitude,
                                                                        {"lo_180": radians})),
                "eq4_dbc": theory.decibels(theory.lo_distortion(delta_v, 2 * point.amplitude, radians, 0.0))
                if delta_v >= point.amplitude else math.nan,
            })
    return rows


def plot(rows, path, frequency):
    """The ratio against phase error, and against Delta V / a at 2 degrees, as one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5), constrained_layout=True)
    errors = np.linspace(0.25, 10.0, 80)
    radians = np.radians(errors)
    for point, colour in zip(dict.fromkeys(row["point"] for row in rows), ("tab:blue", "tab:red")):
        mine = [row for row in rows if row["point"] == point]
        delta_v, a = mine[0]["delta_v"], mine[0]["a"]
        if delta_v >= a / 2:
            left.plot(errors, [theory.decibels(theory.single_phase_ratio(delta_v, a, r)) for r in radians],
                      color=colour, label=f"{point}: derivation, lo_180 alone")
            left.plot(errors, [theory.decibels(theory.lo_distortion(delta_v, a, r, 0.0)) for r in radians],
                      color=colour, linestyle="--", label=f"{point}: Eq. 4, theta1 = error, theta2 = 0")
            left.plot(errors, [theory.decibels(theory.lo_distortion(delta_v, a, r, 0.0, tuned=True)) for r in radians],
                      color=colour, linestyle=":", label=f"{point}: Eq. 5")
        else:
            left.plot(errors, [theory.decibels(theory.rectified_ratio(delta_v, a, {"lo_180": r})) for r in radians],
                      color=colour, label=f"{point}: square law with cut-off, lo_180 alone")
        left.plot([row["error_deg"] for row in mine], [row["simulated_dbc"] for row in mine], "o", color=colour,
                  label=f"{point}: ngspice")
    left.axhline(-30.0, color="black", linewidth=0.8)
    left.set_xscale("log")
    left.set(xlabel="phase error (degrees)", ylabel="f_LO over 2f_LO in Ie1 - Ie2 (dBc)",
             title=f"Ratio against phase error, f_LO {frequency / 1e9:g} GHz")
    left.legend(fontsize=7)
    left.grid(True, which="both", alpha=0.3)
    share = np.linspace(-0.45, 3.7, 300)
    two = math.radians(2.0)
    right.plot(share, [theory.decibels(theory.rectified_ratio(value, 1.0, {"lo_180": two})) for value in share],
               color="black", label="square law with cut-off, lo_180 at 2 degrees")
    right.axvline(0.5, color="grey", linestyle="--", linewidth=0.8, label="every device on above Delta V = a/2")
    right.axhline(-30.0, color="black", linewidth=0.8)
    for row in rows:
        if row["error_deg"] == 2.0:
            right.plot(row["delta_v"] / row["a"], row["simulated_dbc"], "o", label=f"{row['point']}: ngspice")
    right.set(xlabel="Delta V / a", ylabel="f_LO over 2f_LO (dBc)", title="Ratio against the quad's bias")
    right.legend(fontsize=7)
    right.grid(True, alpha=0.3)
    figure.savefig(path, dpi=80, metadata={"Software": "aalsize.quad (make lo-study)",
                                           "Description": "generated by make lo-study"})
    plt.close(figure)
    return Path(path)
