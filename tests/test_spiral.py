import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aalsize import spiral

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# the kit's typical interconnect stack, as its parasitic extraction reads it
ITF = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
# the kit notes measured this one at 198 um across
KIT_NOTES = (5.0, 2.1, 100.0, 3)

PCELL_PROBE = """
import json
import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
found = []
for w, s, d, nr_r in json.loads(geometries):
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": nr_r})
    box = cell.dbbox()
    metal = {}
    for name, layer in (("topmetal2", (134, 0)), ("topmetal1", (126, 0)), ("topvia2", (133, 0))):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        metal[name] = (region.merged().area() * layout.dbu ** 2, region.count())
    found.append({"width": box.width(), "height": box.height(), **metal})
with open(out, "w") as file:
    json.dump(found, file)
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check can't run")
    return path


def ngspice(folder, instances, temperature=spiral.NOMINAL_TEMPERATURE):
    """Drive the LA end of each instance from a 1 A AC source at 2.4 GHz and the temperature in C, LB and
    substrate grounded."""
    model = spiral.write_model(folder / "inductor2.spice")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    lines = ["* inductor2 at 2.4 GHz", f".include {model.name}", f".temp {temperature}"]
    for index, parameters in enumerate(instances):
        lines += [f"I{index} 0 end{index} dc 0 ac 1", f"X{index} end{index} 0 0 inductor2 {parameters}"]
    probes = " ".join(f"real(v(end{index})) imag(v(end{index}))" for index in range(len(instances)))
    lines += [".control", "set num_threads=1", f"ac lin 1 {spiral.FREQUENCY} {spiral.FREQUENCY}", f"print {probes}",
              ".endc", ".end", ""]
    (folder / "deck.cir").write_text("\n".join(lines))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run([tool("ngspice"), "-b", "deck.cir"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=60)
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M)}
    found = [complex(values[f"real(v(end{index}))"], values[f"imag(v(end{index}))"])
             for index in range(len(instances)) if f"real(v(end{index}))" in values]
    return run, found


def instance(w, s, d, nr_r, substrate=1):
    return f"w={w}u s={s}u d={d}u nr_r={nr_r} substrate={substrate}"


def test_box_and_metal_match_the_pcell(tmp_path):
    geometries = [KIT_NOTES, spiral.CHOSEN]
    (tmp_path / "probe.py").write_text(PCELL_PROBE)
    out = tmp_path / "found.json"
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    run = subprocess.run([tool("klayout"), "-zz", "-r", str(tmp_path / "probe.py"),
                          "-rd", f"geometries={json.dumps(geometries)}", "-rd", f"out={out}"],
                         env=environment, capture_output=True, text=True, timeout=120)
    assert out.exists(), run.stdout + run.stderr
    for geometry, drawn in zip(geometries, json.loads(out.read_text())):
        shape = spiral.geometry(*geometry)
        assert drawn["width"] == pytest.approx(shape.box_width, abs=0.01)
        assert drawn["height"] == pytest.approx(shape.box_height, abs=0.01)
        assert drawn["topvia2"][1] == shape.via_arrays * shape.vias_per_array
        assert drawn["topmetal1"][0] == pytest.approx(shape.topmetal1_length * shape.w, rel=0.01)
        # the turns are counted as whole octagons, so TopMetal2 is held to 3 percent
        assert drawn["topmetal2"][0] == pytest.approx(shape.topmetal2_length * shape.w, rel=0.03)
    assert spiral.geometry(*KIT_NOTES).box_width == pytest.approx(198.46)


def test_filament_mutual_against_closed_form():
    length, distance = 100e-6, 5e-6
    found = spiral.filament_mutual([(0, 0, 0), (0, distance, 0)], [(length, 0, 0), (length, distance, 0)])[0, 1]
    ratio = length / distance
    exact = spiral.MU0 / (2 * math.pi) * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    # abs=0: pytest.approx keeps an absolute tolerance of 1e-12 besides rel, 2 percent of these 55 pH
    assert found == pytest.approx(exact, rel=1e-6, abs=0)


def test_mohan_against_segment_sum():
    shape = spiral.geometry(*spiral.CHOSEN)
    # Band of 10 percent. The two agree within 5 percent here, and a factor of 2 in either falls far outside.
    assert spiral.greenhouse(shape) == pytest.approx(spiral.mohan(shape), rel=0.10)


@pytest.mark.parametrize("temperature", [27, 125])
def test_python_against_ngspice(tmp_path, temperature):
    cases = [(spiral.CHOSEN, 1), (spiral.CHOSEN, 0), (KIT_NOTES, 1), ((8.0, 2.1, 80.0, 2), 1), ((2.0, 2.1, 30.0, 1), 1)]
    run, found = ngspice(tmp_path, [instance(*geometry, substrate) for geometry, substrate in cases], temperature)
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(found) == len(cases)
    omega = 2 * math.pi * spiral.FREQUENCY
    for (geometry, substrate), simulated in zip(cases, found):
        expected = spiral.impedance(spiral.elements(*geometry, temperature=temperature), substrate=substrate)
        # L, R and Q within 1 percent, L in H so with abs=0
        assert simulated.imag / omega == pytest.approx(expected.imag / omega, rel=0.01, abs=0)
        assert simulated.real == pytest.approx(expected.real, rel=0.01)
        assert simulated.imag / simulated.real == pytest.approx(expected.imag / expected.real, rel=0.01)
    chosen = found[0]
    assert spiral.quality(*spiral.CHOSEN, temperature=temperature) == pytest.approx(chosen.imag / chosen.real, rel=0.01)


def test_series_resistance_at_125():
    shape = spiral.geometry(*spiral.CHOSEN)
    hand = spiral.series_resistance(shape) * (1 + 3.53e-3 * 98)
    assert spiral.series_resistance(shape, temperature=125) == pytest.approx(hand, rel=1e-9)
    assert spiral.elements(*spiral.CHOSEN, temperature=125).resistance == pytest.approx(hand, rel=1e-9)
    assert spiral.quality(*spiral.CHOSEN, temperature=125) < spiral.quality(*spiral.CHOSEN)


def test_impedance_moves_the_values_to_a_temperature():
    cold, hot = (spiral.elements(*spiral.CHOSEN, temperature=temperature) for temperature in (27, 125))
    assert spiral.impedance(cold, temperature=125) == pytest.approx(spiral.impedance(hot))
    assert spiral.impedance(hot, temperature=27) == pytest.approx(spiral.impedance(cold))


@pytest.mark.parametrize("temperature", [-55, 150])
def test_temperature_at_the_ends_of_the_range(temperature):
    assert spiral.figures(*spiral.CHOSEN, temperature=temperature).quality > 0


@pytest.mark.parametrize("temperature", [math.nextafter(-55.0, -math.inf), math.nextafter(150.0, math.inf),
                                         float("nan"), None])
def test_temperature_outside_the_range_raises(temperature):
    with pytest.raises(spiral.SpiralError, match="temperature"):
        spiral.figures(*spiral.CHOSEN, temperature=temperature)


def test_chosen_geometry():
    chosen = spiral.figures(*spiral.CHOSEN)
    assert chosen.inductance == pytest.approx(10e-9, rel=0.05, abs=0)
    assert chosen.box <= 230


@pytest.mark.parametrize("w, s, d, nr_r", [
    (1.99, 2.1, 70.4, 8),
    (3.9, 2.09, 70.4, 8),
    (3.9, 2.1, spiral.minimum_inner(3.9, 2.1, 8) - 0.01, 8),
    (3.9, 2.1, 70.4, 0),
])
def test_geometry_past_a_pcell_limit_raises(w, s, d, nr_r):
    with pytest.raises(spiral.SpiralError, match="under the PCell's minimum"):
        spiral.elements(w, s, d, nr_r)


@pytest.mark.parametrize("w, s, d, nr_r", [
    ("3.9u", 2.1, 70.4, 8),
    (3.9, None, 70.4, 8),
    (3.9, 2.1, float("nan"), 8),
    (3.9, 2.1, 70.4, 8.5),
    (3.9, 2.1, 70.4, True),
    (3.9, 2.1, 70.4e3, 8),
])
def test_garbled_parameter_raises(w, s, d, nr_r):
    with pytest.raises(spiral.SpiralError):
        spiral.elements(w, s, d, nr_r)


@pytest.mark.parametrize("w, s, d, nr_r, says", [
    (-3.9, 2.1, 70.4, 8, "is under the PCell's minimum of 2.0u"),
    (3.9, 2.1, None, 8, "d=None is not a length in um"),
    (3.9, 2.1, 70.4, 0, "nr_r=0 is under the PCell's minimum of 1"),
])
def test_substrate_capacitance_refuses_a_bad_parameter(w, s, d, nr_r, says):
    # the extraction writes each spiral end's capacitance from here, so a bad geometry must stop it with the
    # product's own error, not with a TypeError from the arithmetic on the way
    with pytest.raises(spiral.SpiralError, match=re.escape(says)):
        spiral.substrate_capacitance(w=w, s=s, d=d, nr_r=nr_r)


def test_smallest_inner_refuses_a_target_well_below_the_minimum():
    w, s, _, nr_r = spiral.CHOSEN
    lowest = math.ceil(spiral.minimum_inner(w, s, nr_r) * 10) / 10
    at_lowest = spiral.figures(w, s, lowest, nr_r).inductance
    # 20 percent below it, the smallest spiral the PCell draws overshoots the target by 25 percent, past
    # the 5 percent that smallest_inner accepts; 2 percent below it, the smallest one stands
    assert spiral.smallest_inner(w, s, nr_r, target=0.8 * at_lowest) is None
    assert spiral.smallest_inner(w, s, nr_r, target=0.98 * at_lowest) == lowest


def itf_entries():
    """{(kind, name): {field: text}} of the CONDUCTOR and VIA entries of the kit's typical ITF file."""
    if not ITF.is_file():
        pytest.fail(f"the kit's typical interconnect stack {ITF} is missing")
    found = {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", ITF.read_text(), re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        if found.setdefault((kind, name), fields) != fields:
            pytest.fail(f"{ITF} gives {kind} {name} twice, with different values")
    return found


# The kit's figure in the typical ITF, in its own unit, and the factor that takes it to the constant's SI unit.
# All five constants are the ITF's typical values, which are also the targets of the process specification
# (sections 2.13, 2.14 and 2.16), so none differs on purpose and the band is 1 percent.
KIT_STACK = [
    ("TOPMETAL2_SHEET", "CONDUCTOR", "TopMetal2", "RPSQ", 1.0),
    ("TOPMETAL2_THICKNESS", "CONDUCTOR", "TopMetal2", "THICKNESS", 1e-6),
    ("TOPMETAL1_SHEET", "CONDUCTOR", "TopMetal1", "RPSQ", 1.0),
    ("TOPMETAL1_THICKNESS", "CONDUCTOR", "TopMetal1", "THICKNESS", 1e-6),
    ("TOPVIA2_CUT", "VIA", "TopVia2", "RPV", 1.0),
]


@pytest.mark.parametrize("constant, kind, name, field, unit", KIT_STACK)
def test_metal_stack_against_the_kit(constant, kind, name, field, unit):
    # the ngspice model is rendered from these same constants, so only the kit's own file can catch a wrong one
    fields = itf_entries().get((kind, name))
    if fields is None or field not in fields:
        pytest.fail(f"{ITF} gives no {field} for {kind} {name}")
    assert getattr(spiral, constant) == pytest.approx(float(fields[field]) * unit, rel=0.01, abs=0)


@pytest.mark.parametrize("parameters", [
    "w=3.9u s=2.1u nr_r=8",
    "w=3.9 s=2.1u d=70.4u nr_r=8",
    "w=3.9u s=2.1u d=abc nr_r=8",
    "w=3.9u s=2.1u d=70.4u nr_r=8.5",
    "w=1.99u s=2.1u d=70.4u nr_r=8",
    "w=3.9u s=2.1u d=70.3u nr_r=8",
    "w=3.9u s=2.1u d=70.4u nr_r=8 substrate=2",
])
def test_ngspice_refuses_a_bad_instance(tmp_path, parameters):
    run, found = ngspice(tmp_path, [parameters])
    assert run.returncode != 0
    assert not found


def test_written_model(tmp_path):
    path = spiral.write_model(tmp_path / "models" / "inductor2.spice")
    text = path.read_text()
    assert text.splitlines()[0] == "* inductor2 lumped model, generated by aalsize from templates/inductor2.spice.j2"
    subcircuits = re.findall(r"^\.subckt .*$", text, re.M)
    # LA, LB and the substrate, as the kit's LVS deck orders inductor2's terminals
    assert subcircuits == [".subckt inductor2 la lb sub w=0 s=0 d=0 nr_r=0 substrate=1"]
    assert not re.search(r"^\.param ln\b", text, re.M | re.I)
