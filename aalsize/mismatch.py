"""The seed and library lines of every own mismatch run, and a bench of two equal devices that shows the draw.

ngspice fixes a mismatch sample only by '.option seed=N' in the deck. A 'setseed N' in the control section
comes after the first draw and seeds only the next reset (finding 24).
"""
import math
import numbers
from pathlib import Path

import numpy as np

from aalsize import ngspice
from aalsize.corners import PROCESSES
from aalsize.netlist import render

# ngspice reads '.option seed' as a C int: a larger value is skipped with a warning, leaving the run
# unseeded, and one above 2**32 wraps around
SEED_MAX = 2**31 - 1
# the pair bench: two equal sg13_lv_nmos at one gate and drain bias
PAIR = {"w": 1.0, "l": 0.13, "ng": 1, "vgs": 0.6, "vds": 0.6}
# the pair bench's three operating points and their gate biases: at the bias, at a moved bias after
# alterparam and reset, and at the bias again after a second alterparam and reset
STEPS = (("before", PAIR["vgs"]), ("moved", 0.7), ("after", PAIR["vgs"]))
DEVICES = ("m1", "m2")
# the fixed seeds of the mismatch samples that the rows over mismatch take at tt
SEEDS = tuple(range(1, 31))


class MismatchError(ValueError):
    pass


def library(process):
    """The .lib line of the cornerMOSlv process with mismatch."""
    if not isinstance(process, str) or process not in PROCESSES:
        raise MismatchError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    return f".lib cornerMOSlv.lib mos_{process}_mismatch"


def libraries(corner, seed=None, passives=True):
    """The model lines of a deck at a corner: the nominal sections without a seed, and with one the mismatch
    sections of the MOS and, unless passives is False, of the resistors and capacitors, with the seed line."""
    if seed is None:
        return [f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerRES.lib res_{corner.res}",
                f".lib cornerCAP.lib cap_{corner.cap}"]
    suffix = "_mismatch" if passives else ""
    return [library(corner.process), f".lib cornerRES.lib res_{corner.res}{suffix}",
            f".lib cornerCAP.lib cap_{corner.cap}{suffix}", seed_option(seed)]


def spread(values, limit, target, greatest=True):
    """The samples of one figure in dB, {seed: value}: the worst with its seed, the mean, the standard
    deviation, and how many lie beyond the limit and beyond the target. The worst is the greatest for a row
    with a maximum and the least for one with a minimum."""
    if not isinstance(values, dict) or not values:
        raise MismatchError("no samples to summarise")
    for seed, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MismatchError(f"the sample of seed {seed} is {value!r}, not a finite number")
    beyond = (lambda value, bound: value > bound) if greatest else (lambda value, bound: value < bound)
    seed = (max if greatest else min)(values, key=values.get)
    found = np.array(list(values.values()), dtype=float)
    return {"worst": float(values[seed]), "seed": seed, "mean": float(found.mean()), "sigma": float(found.std()),
            "beyond_limit": int(sum(beyond(value, limit) for value in found)),
            "beyond_target": int(sum(beyond(value, target) for value in found)), "count": len(found)}


def seed_option(seed):
    """The '.option seed=N' line that fixes the deck's mismatch sample."""
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 1 <= seed <= SEED_MAX:
        raise MismatchError(f"seed {seed!r} is not a whole number from 1 to {SEED_MAX}")
    return f".option seed={int(seed)}"


def pair_deck(process, seed):
    """The pair bench: both devices' ids at the bias, at a moved gate bias after alterparam and reset, and
    at the bias again after a second alterparam and reset."""
    return render("benches/mismatch_pair.spice.j2", library=library(process), seed=seed_option(seed),
                  process=process, devices=DEVICES, steps=STEPS, **PAIR)


def currents(deck, folder):
    """Run a pair deck in folder and return its printed currents, {step: {device: amperes}}."""
    ngspice.run(deck, folder, [])
    printed = ngspice.printed(folder)
    found = {}
    for step, _ in STEPS:
        found[step] = {}
        for device in DEVICES:
            name = f"ids_{device}_{step}"
            if name not in printed:
                raise MismatchError(f"{name} is missing from {Path(folder) / 'ngspice.log'}")
            found[step][device] = printed[name]
    return found


def pair(process, seed, folder):
    """The pair bench's currents at this process and seed, run in folder."""
    return currents(pair_deck(process, seed), folder)
