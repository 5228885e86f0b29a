import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aalsize import corners, spec as specification, tables
from aalsize.layout import check
from aalsize.measure import spectrum
from aalsize.mixer import area, benches, netlist, size

ROOT = Path(__file__).resolve().parent.parent
NARROW = ROOT / "specs" / "shmixer_narrow.toml"
TABLES = ROOT / "build" / "tables"


def unsteered(tmp_path_factory, path=None):
    """A specification sized without the transient steering, as finding 16 of the review asks, with the quad
    that the default's area study chose."""
    spec = specification.load(path)
    folder = tmp_path_factory.mktemp(spec["identity"]["path"].replace("/", "_"))
    default = specification.load()
    chosen = area.load(area.path_for(default), default)
    sizes, report = size.run(spec, TABLES, folder / "sizes", steer=False, overdrive=chosen["overdrive_v"],
                             quad_length=chosen["length_um"])
    return spec, folder, sizes, report


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return unsteered(tmp_path_factory, NARROW)


def test_narrow_corners_follow_its_ranges(sized):
    spec, _, _, report = sized
    assert [(row["vdd"], row["temp"]) for row in report["corners"]] == [
        (1.2, 27.0), (1.14, 85.0), (1.14, 0.0), (1.26, 0.0), (1.26, 85.0)]
    assert report["steered"] is False and "simulated" not in report


def test_narrow_sizes_write_netlists_and_draw(sized):
    _, folder, path, report = sized
    written = netlist.write(folder / "netlist", path, specification.load(NARROW))
    assert [file.name for file in written] == ["shmixer_core.spice", "shmixer.spice"]
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not installed, so this check can't run")
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run([klayout, "-zz", "-r", str(ROOT / "aalsize" / "layout" / "build.py"),
                          "-rd", f"spec={NARROW}", "-rd", f"sizes={path}", "-rd", f"out={folder / 'gds'}"],
                         env=environment, capture_output=True, text=True)
    gds = folder / "gds" / "shmixer.gds"
    assert gds.is_file(), run.stdout + run.stderr
    assert check.main([str(gds)]) == 0


@pytest.fixture(scope="module")
def default_sized(tmp_path_factory):
    return unsteered(tmp_path_factory)[2:]


def test_narrow_corner_biases_follow_its_ranges(sized, default_sized):
    _, _, _, narrow = sized
    path, default = default_sized
    devices = json.loads(Path(path).read_text())["devices"]
    rows = {row["name"]: (row["vdd"], row["temp"]) for row in narrow["corners"]}
    default_rows = {row["name"]: (row["vdd"], row["temp"]) for row in default["corners"]}
    assert rows.keys() == default_rows.keys() == narrow["bias"].keys() == default["bias"].keys()
    for name, (vdd, temp) in rows.items():
        default_vdd, default_temp = default_rows[name]
        bias, default_bias = narrow["bias"][name], default["bias"][name]
        if (vdd, temp) == (default_vdd, default_temp):
            assert bias == pytest.approx(default_bias, rel=1e-9), name
            continue
        assert bias["if_target"] / default_bias["if_target"] == pytest.approx(vdd / default_vdd, rel=1e-3), name
        # The bias that draws the design current moves against the current that the default bias would draw at
        # the narrow corner's temperature. Below its threshold the quad draws more as it warms, but the LO peak
        # of the 0.5 um quad lies above its zero-temperature-coefficient point, so at ss hot it draws less.
        table = tables.load("sg13_lv_nmos", name.split("_")[0], TABLES)
        amplitude, width = default["lo_input"]["gate_amplitude_v"], devices["quad"]["w"] * size.UNITS
        drawn = [size.quad_currents(table, at, width, default_bias["vb_lo"], amplitude, size.DRAIN_LEVEL,
                                    length=devices["quad"]["l"])[0] for at in (temp, default_temp)]
        assert (bias["vb_lo"] - default_bias["vb_lo"]) * (drawn[0] - drawn[1]) < 0, name


LO_1235 = ROOT / "tests" / "cases" / "shmixer_lo_1235.toml"


def retargeted(f_lo, f_rf):
    spec = specification.load()
    return {**spec, "plan": {**spec["plan"], "f_lo_hz": f_lo, "f_rf_hz": f_rf}}


def test_windows_of_two_plans_against_a_hand_calculation():
    # 1.2, 2.41 GHz and 10 MHz have a greatest common divisor of 10 MHz, a grid of 100 ns
    default = benches.plan(specification.load())
    assert default.conversion_grid == pytest.approx(100e-9, rel=1e-12, abs=0)
    assert default.conversion_times() == pytest.approx((100e-9, 100e-9), rel=1e-12, abs=0)
    # RF off, the LO alone: 120 and 24 periods of 1.2 GHz
    assert default.ratio_times() == pytest.approx((120 / 1.2e9, 24 / 1.2e9), rel=1e-12, abs=0)
    # 1.235, 2.48 GHz and 10 MHz: 5 MHz, a grid of 200 ns; 100 ns and 20 ns of LO round up to 124 and 25 periods
    shifted = benches.plan(specification.load(LO_1235))
    assert shifted.conversion_grid == pytest.approx(200e-9, rel=1e-12, abs=0)
    assert shifted.conversion_times() == pytest.approx((200e-9, 200e-9), rel=1e-12, abs=0)
    assert shifted.ratio_times() == pytest.approx((124 / 1.235e9, 25 / 1.235e9), rel=1e-12, abs=0)
    # 1.235, 2.4795 and 2.4805 GHz: 0.5 MHz, a two-tone window of 2 us after 100 ns
    tones, _ = benches.twotone_plan(specification.load(LO_1235))
    assert benches.twotone_times(shifted.f_lo, tones) == pytest.approx((100e-9, 2e-6), rel=1e-12, abs=0)


def test_grid_of_four_if_periods_passes_and_of_five_fails():
    # 1.2025 GHz: a 2.5 MHz grid of 400 ns; 1.202 GHz: a 2 MHz grid of 500 ns
    assert benches.plan(retargeted(1.2025e9, 2.415e9)).conversion_grid == pytest.approx(400e-9, rel=1e-12, abs=0)
    with pytest.raises(benches.BenchError, match="grid period is 5e-07 s, 5 IF periods"):
        benches.plan(retargeted(1.202e9, 2.414e9))


def test_frequency_off_the_hertz_grid_fails():
    with pytest.raises(benches.BenchError, match="not a whole number of hertz"):
        benches.plan(retargeted(1.2e9 + 0.5, 2.41e9 + 1.0))


@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    return unsteered(tmp_path_factory, LO_1235)


def test_plan_on_a_five_megahertz_grid_sizes(shifted):
    spec, _, path, report = shifted
    assert path.name == "shmixer_lo_1235.json"
    # the tank is tuned to the new 2f_LO
    assert report["prediction"]["schematic_resonance_hz"] == pytest.approx(2.47e9, rel=0.02, abs=0)


def test_conversion_window_of_the_plan_holds_every_tone_whole():
    stimulus = benches.plan(specification.load(LO_1235))
    settle, span = stimulus.conversion_times()
    tones = (stimulus.f_if, stimulus.f_lo, 2 * stimulus.f_lo, stimulus.f_rf)
    time = np.linspace(0, settle + span, 200001)
    values = sum((index + 1) * 1e-3 * np.cos(2 * np.pi * frequency * (time - settle))
                 for index, frequency in enumerate(tones))
    found = spectrum.tones(time, values, tones, settle, settle + span)
    assert np.abs(found) == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3], rel=1e-3, abs=0)


def test_plan_on_a_five_megahertz_grid_runs_the_ratio_transient(shifted):
    spec, folder, path, report = shifted
    netlists = benches.prepare(folder / "netlist", path, spec)
    tt = corners.ci(spec)[0]
    assert benches.ratio(spec, tt, report["prediction"]["bias"], folder / "ratio", netlists, 2.0) < -20
