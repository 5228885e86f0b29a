"""One ngspice run in its own folder, on one thread, with the kit's OSDI models."""
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise SimulationError(f"kit {kit!r} is not on this machine; aalsize knows {KIT} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    models = root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SimulationError(f"no {models.name} under {root}")
    return root


def run(deck, folder, outputs, kit=KIT):
    """Write deck into a fresh folder, run ngspice there and return the paths of the files it must write."""
    root = kit_root(kit)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck)
    shutil.copy(root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    done = subprocess.run([executable, "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}), see {log}")
    paths = [folder / name for name in outputs]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {path.name} in {folder}, see {log}")
    return paths


def printed(folder):
    """Every 'name = value' line that the run in folder printed, names in lower case."""
    log = Path(folder) / "ngspice.log"
    if not log.is_file():
        raise SimulationError(f"no ngspice.log in {folder}")
    return {name.lower(): float(value)
            for name, value in re.findall(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log.read_text(), re.M)}
