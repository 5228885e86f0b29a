import itertools
import json
import math
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from aalsize import corners, mismatch, ngspice, spec as specification, tables
from aalsize.mixer import benches, core, goals, size, sizes as record, window
from aalsize.netlist import render

ROOT = Path(__file__).resolve().parent.parent
BUILT = record.path_for(specification.load())
OWN = ROOT / "build" / "own" / "shmixer.spice"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def spec():
    return specification.load()


@pytest.fixture(scope="module")
def built():
    if not BUILT.is_file():
        pytest.fail("build/sizes/shmixer.json is missing; make test sizes the mixer first")
    return json.loads(BUILT.read_text())


@pytest.fixture(scope="module")
def tt(spec):
    return corners.ci(spec)[0]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return benches.prepare(tmp_path_factory.mktemp("netlist"), BUILT, specification.load())


@pytest.fixture(scope="module")
def designed(spec, tmp_path_factory):
    design = size.Design(spec, TABLES, tmp_path_factory.mktemp("design"))
    design.size()
    return design


def test_ci_corners_are_the_locked_ones(spec):
    assert corners.ci(spec) == corners.locked()


@pytest.mark.parametrize("change", [{"vdd_min": 1.3}, {"temp_max": 0}])
def test_inverted_range_fails(spec, change):
    with pytest.raises(corners.CornerError):
        corners.ci({"supply": {**spec["supply"], **change}})


def test_missing_supply_key_is_named(spec):
    supply = {key: value for key, value in spec["supply"].items() if key != "temp_max"}
    with pytest.raises(corners.CornerError, match="supply.temp_max"):
        corners.ci({"supply": supply})


@pytest.mark.parametrize("value", ["low", "1.08", True, math.nan])
def test_supply_value_that_is_not_a_number_fails(spec, value):
    with pytest.raises(corners.CornerError, match="not a number"):
        corners.ci({"supply": {**spec["supply"], "vdd_min": value}})


def test_plan_must_put_the_if_at_f_rf_less_twice_f_lo(spec):
    with pytest.raises(benches.BenchError, match="plan.f_if_hz is 1.1e.07, but plan.f_rf_hz less twice plan.f_lo_hz"):
        benches.plan({"plan": {**spec["plan"], "f_if_hz": 11e6}})
    with pytest.raises(benches.BenchError, match="plan.lo_dbm"):
        benches.plan({"plan": {key: value for key, value in spec["plan"].items() if key != "lo_dbm"}})


def test_two_tone_plan_and_its_window(spec):
    # 1.2, 2.4095 and 2.4105 GHz have a greatest common divisor of 0.5 MHz, a window of 2 us, and the
    # settling of 100 ns is not a whole number of grid periods
    tones, power = benches.twotone_plan(spec)
    assert tones == (2.4095e9, 2.4105e9) and power == -25.0
    assert benches.twotone_times(1.2e9, tones) == pytest.approx((100e-9, 2e-6), rel=1e-12, abs=0)
    assert benches.twotone_plan(spec, -20.0)[1] == -20.0


def test_two_tone_grid_of_four_spacings_passes_and_of_five_fails():
    # 0.25 MHz: a 4 us grid for tones 1 MHz apart; 0.2 MHz: a 5 us grid
    assert benches.twotone_times(1.2e9, (2.40925e9, 2.41025e9))[1] == pytest.approx(4e-6, rel=1e-12, abs=0)
    with pytest.raises(benches.BenchError, match="grid period is 5e-06 s, 5 periods of the tone spacing"):
        benches.twotone_times(1.2e9, (2.4092e9, 2.4102e9))


@pytest.mark.parametrize("change, says", [
    ({"twotone_hz": None}, "plan.twotone_hz"),
    ({"twotone_dbm": None}, "plan.twotone_dbm"),
    ({"twotone_hz": "2.4095e9"}, "not two tones"),
    ({"twotone_hz": [2.4095e9]}, "not two tones"),
    ({"twotone_hz": [2.4095e9, "high"]}, "not a number"),
    ({"twotone_hz": [2.4095e9, math.nan]}, "not finite"),
    ({"twotone_hz": [2.4105e9, 2.4105e9]}, "twice"),
    ({"twotone_dbm": 0.0}, "plan.twotone_dbm is 0.0, not below plan.lo_dbm"),
])
def test_two_tone_plan_that_is_missing_or_garbled_fails(spec, change, says):
    values = {**spec["plan"], **change}
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(benches.BenchError, match=says):
        benches.twotone_plan({"plan": values})


def test_two_tone_power_at_the_lo_power_fails(spec):
    with pytest.raises(benches.BenchError, match="plan.twotone_dbm is 0.0"):
        benches.twotone_plan(spec, 0.0)
    with pytest.raises(benches.BenchError, match="not finite"):
        benches.twotone_plan(spec, math.nan)


@pytest.mark.parametrize("scale", [0.0, -1.0, math.nan, math.inf, "weak", None])
def test_lo_scale_that_is_not_a_positive_number_fails(spec, tt, tmp_path, scale):
    stand_in = benches.Netlists(tmp_path / "inductor2.spice", (tmp_path / "shmixer.spice",))
    bias = {"vb_lo": 0.25, "vb_rf": 0.75, "if_target": 0.744}
    for bench in (lambda: benches.conv(spec, tt, bias, tmp_path / "conv", stand_in, lo_scale=scale),
                  lambda: benches.ratio(spec, tt, bias, tmp_path / "ratio", stand_in, 2.0, lo_scale=scale),
                  lambda: benches.twotone(spec, tt, bias, tmp_path / "twotone", stand_in, lo_scale=scale)):
        with pytest.raises(benches.BenchError, match="LO scale"):
            bench()
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("levels, words", [({"lo_45": 0.9}, "no LO phase lo_45"), ({"lo_180": 0.0}, "LO scale"),
                                           ({"lo_180": "weak"}, "LO scale")])
def test_lo_level_of_an_unknown_phase_or_not_a_positive_number_fails(spec, tt, tmp_path, levels, words):
    stand_in = benches.Netlists(tmp_path / "inductor2.spice", (tmp_path / "shmixer.spice",))
    bias = {"vb_lo": 0.25, "vb_rf": 0.75, "if_target": 0.744}
    with pytest.raises(benches.BenchError, match=words):
        benches.ratio(spec, tt, bias, tmp_path / "ratio", stand_in, 0.0, lo_levels=levels)
    assert not any(tmp_path.iterdir())


def read_decks(monkeypatch):
    """The decks that benches hand to ngspice, which then stops each run."""
    decks = []

    def stop(deck, folder, outputs, kit=None):
        decks.append(deck)
        raise ngspice.SimulationError("the deck is only read here")
    monkeypatch.setattr(benches.ngspice, "run", stop)
    return decks


def test_lo_level_scales_its_own_phase_alone(spec, tt, tmp_path, monkeypatch):
    decks = read_decks(monkeypatch)
    stand_in = benches.Netlists(tmp_path / "inductor2.spice", (tmp_path / "shmixer.spice",))
    bias = {"vb_lo": 0.25, "vb_rf": 0.75, "if_target": 0.744}
    with pytest.raises(ngspice.SimulationError):
        benches.ratio(spec, tt, bias, tmp_path / "ratio", stand_in, 0.0, lo_scale=2.0, lo_levels={"lo_180": 0.5})
    sources = {line.split()[0]: line.split()[4] for line in decks[0].splitlines() if line.startswith("vlo_")}
    emf = benches.plan(spec).lo_emf
    assert sources == {"vlo_0": f"{2 * emf:.6g}", "vlo_90": f"{2 * emf:.6g}", "vlo_180": f"{emf:.6g}",
                       "vlo_270": f"{2 * emf:.6g}"}


def test_extracted_view_solves_with_klu_and_the_schematic_does_not(spec, tt, tmp_path, monkeypatch):
    decks = read_decks(monkeypatch)
    bias = {"vb_lo": 0.25, "vb_rf": 0.75, "if_target": 0.744}
    for extracted in (False, True):
        stand_in = benches.Netlists(tmp_path / "inductor2.spice", (tmp_path / "shmixer.spice",), extracted=extracted)
        with pytest.raises(ngspice.SimulationError):
            benches.ratio(spec, tt, bias, tmp_path / "ratio", stand_in, 0.0)
    options = [next(line for line in deck.splitlines() if line.startswith(".options")) for deck in decks]
    assert options == [".options reltol=1e-4", ".options reltol=1e-4 klu"]


def rf_lines(tones):
    corner = corners.Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    deck = render("benches/mixer_tran.spice.j2", title="bench", corner=corner, model="m", includes=(),
                  libraries=mismatch.libraries(corner), cell="shmixer", lo_phases=benches.lo_phases(),
                  lo_emfs=dict.fromkeys(benches.lo_phases(), "0.6"), f_lo="1200000000", rf_tones=tones,
                  source_ohm=50.0, load_ohm=2000.0, vb_lo="0.25", vb_rf="0.75", if_target="0.744", servo_gain=1e-4,
                  saves=["v(if_p)"], step="1e-11", stop="1e-9", klu=False)
    return [line for line in deck.splitlines() if line.startswith(("vrf", "rrf"))]


def test_rf_tones_in_series_on_each_leg_behind_25_ohm():
    # one tone is the conversion deck's source as it was before the deck took a list of tones
    assert rf_lines([{"frequency": "2410000000", "half": "0.01"}]) == [
        "vrf_p source_rf_p 0 sin(0 0.01 2410000000 0 0 90)", "rrf_p source_rf_p rf_p 25.0",
        "vrf_n source_rf_n 0 sin(0 0.01 2410000000 0 0 270)", "rrf_n source_rf_n rf_n 25.0"]
    assert rf_lines([{"frequency": "2409500000", "half": "0.02"}, {"frequency": "2410500000", "half": "0.03"}]) == [
        "vrf_p source_rf_p source_rf_p2 sin(0 0.02 2409500000 0 0 90)",
        "vrf_p2 source_rf_p2 0 sin(0 0.03 2410500000 0 0 90)", "rrf_p source_rf_p rf_p 25.0",
        "vrf_n source_rf_n source_rf_n2 sin(0 0.02 2409500000 0 0 270)",
        "vrf_n2 source_rf_n2 0 sin(0 0.03 2410500000 0 0 270)", "rrf_n source_rf_n rf_n 25.0"]


def test_available_power_hand_calculation():
    # 0 dBm from 50 ohm is 0.632 V peak open circuit
    assert benches.emf(0.0, 50.0) == pytest.approx(math.sqrt(0.4), rel=1e-9)
    assert benches.emf(-30.0, 50.0) == pytest.approx(0.02, rel=1e-9)


def test_gate_amplitude_hand_calculation(spec):
    stimulus = benches.plan(spec)
    # a very large coupling capacitor and no gate capacitance leave half the EMF on a 50 ohm resistor
    assert size.gate_amplitude(stimulus, 1.0, 50.0, 0.0) == pytest.approx(stimulus.lo_emf / 2, rel=1e-6)
    # 25 ohm of coupling reactance: |50 / (100 - 25j)| of the EMF
    coupling = 1 / (2 * math.pi * stimulus.f_lo * 25.0)
    assert size.gate_amplitude(stimulus, coupling, 50.0, 0.0) == pytest.approx(
        stimulus.lo_emf * 50 / abs(100 - 25j), rel=1e-6)


def test_lo_input_hand_calculation(spec):
    # 1 kohm in parallel with 100 fF behind 1 pF at 1.2 GHz: X(100 fF) = 1326.3 ohm, X(1 pF) = 132.63 ohm
    stimulus = benches.plan(spec)
    gate = 1 / (1 / 1000.0 + 1j / 1326.2912)
    impedance, share = size.lo_input(stimulus, 1e-12, 1000.0, 100e-15)
    assert impedance == pytest.approx(gate - 132.62912j, rel=1e-6, abs=0)
    assert share == pytest.approx(abs(gate / (50 + gate - 132.62912j)), rel=1e-6, abs=0)
    # 637.6 - 480.7j ohm at the gate, 0.867 of the EMF
    assert share == pytest.approx(0.867, abs=0.001)


def test_lo_network_for_its_gate(spec):
    stimulus = benches.plan(spec)
    coupling, bias = size.lo_network(stimulus, 70e-15)
    assert coupling == pytest.approx(size.LO_COUPLING_RATIO * 70e-15, rel=1e-12, abs=0)
    # two LO periods, 1.667 ns, over 770 fF
    assert bias * (coupling + 70e-15) == pytest.approx(size.LO_BIAS_PERIODS / stimulus.f_lo, rel=1e-12, abs=0)
    assert bias == pytest.approx(2164.5, rel=1e-4, abs=0)


def quad_gates(design):
    tt = design.tt
    return design.devices["quad"]["w"] * size.UNITS * design.nmos(tt).at_vgs(
        design.bias_tt, temp=tt.temp, length=design.quad_length, vds=size.DRAIN_LEVEL, finger=size.QUAD_FINGER).cgg_w


def test_schematic_gate_amplitude_leaves_out_the_wiring(designed):
    lo = designed.lo_input
    expected = size.gate_amplitude(designed.stimulus, lo["coupling_f"], lo["bias_ohm"], quad_gates(designed))
    assert designed.prediction["schematic_gate_amplitude_v"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_layout_gate_net_adds_55_ff_of_wiring(designed):
    lo = designed.lo_input
    gates = quad_gates(designed)
    assert lo["gate_capacitance_f"] == pytest.approx(gates + 55e-15, rel=1e-9, abs=0)
    layout = size.gate_amplitude(designed.stimulus, lo["coupling_f"], lo["bias_ohm"], gates + 55e-15)
    schematic = size.gate_amplitude(designed.stimulus, lo["coupling_f"], lo["bias_ohm"], gates)
    assert designed.prediction["gate_amplitude_v"] == pytest.approx(layout, rel=1e-9, abs=0)
    assert (designed.prediction["gate_amplitude_v"] - designed.prediction["schematic_gate_amplitude_v"]
            == pytest.approx(layout - schematic, rel=1e-6, abs=0))


def test_cmim_side_round_trip_and_range():
    for capacitance in (50e-15, 1e-12, 5e-12):
        # abs=0: pytest.approx keeps an absolute tolerance of 1e-12 besides rel, which passes almost any value in F
        assert size.cmim_capacitance(size.cmim_side(capacitance)) == pytest.approx(capacitance, rel=2e-3, abs=0)
    with pytest.raises(size.SizingError):
        size.cmim_side(8.001e-12)
    with pytest.raises(size.SizingError):
        size.cmim_side(0.0)


def ngspice_lines(folder, lines):
    ngspice.run("\n".join(["* sizing check", *lines, ".end", ""]), folder / "run", [])
    return ngspice.printed(folder / "run")


def test_rppd_and_cmim_against_ngspice(tmp_path):
    length = size.rppd(2000.0, 0.5)
    side = size.cmim_side(1e-12)
    found = ngspice_lines(tmp_path, [
        ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
        "i1 0 a dc 1m", f"xr a 0 0 rppd w=0.5u l={length}u b=0",
        "v1 c 0 dc 0 ac 1", f"xc c 0 cap_cmim w={side}u l={side}u",
        ".control", "set num_threads=1", "op", "print v(a)", "ac lin 1 1e9 1e9",
        "print mag(i(v1))", ".endc"])
    assert "v(a)" in found
    # 2 kohm within 3 percent, and 1 pF at 1 GHz from the current drawn
    assert found["v(a)"] / 1e-3 == pytest.approx(2000.0, rel=0.03)
    assert found["mag(i(v1))"] / (2 * math.pi * 1e9) == pytest.approx(1e-12, rel=0.03, abs=0)


def test_network_passes_all_current_at_low_frequency(spec):
    geometry = (3.9, 2.1, 70.4, 6)
    gain, _ = size.network(1e6, geometry, 27.0, 500e-15, lambda frequency: 0.05 + 0j)
    assert abs(gain) == pytest.approx(1.0, rel=1e-3)


# a quad length of the tests' table slice
LENGTH = 0.5


def test_quad_gate_above_the_table_fails(spec):
    table = tables.Table.read(ROOT / "tests" / "cases" / "sg13_lv_nmos_tt_slice.csv")
    with pytest.raises(size.SizingError, match="above the table"):
        size.quad_currents(table, 27, 1.0, 1.1, 0.3, 0.36, length=LENGTH)


def test_quad_gate_below_the_table_is_off(spec):
    # a gate swung below 0 V carries the table's current at 0 V, the leakage of the off device
    threshold, gain = 0.3, 200e-6
    table = square_law_table(threshold, gain)
    mean, _ = size.quad_currents(table, 27.0, 8.0, 0.0, 0.6, 0.3, length=LENGTH)
    x = 2 * math.pi * np.arange(size.SAMPLES) / size.SAMPLES
    expected = 8.0 * gain * np.mean(np.clip(0.6 * np.abs(np.cos(x)) - threshold, 0, None) ** 2)
    assert mean == pytest.approx(expected, rel=0.02, abs=0)


GOALS = {"cg": 4.0, "ratio": -33.0, "current": 3.2}


def figures(**changes):
    found = {"cg_db": 6.0, "idd_ma": 3.0, "modulation": 0.8, "rf_vds_margin_v": 0.1, "bleeder_vds_margin_v": 0.1,
             "quad_loss": 0.2, "ratio_2deg_dbc": -34.0}
    found.update(changes)
    return found


def test_rules_hold_just_inside_each_limit():
    assert size.misses(figures(modulation=size.MODULATION_BOUND, rf_vds_margin_v=0.0, bleeder_vds_margin_v=0.0,
                               quad_loss=size.QUAD_LOSS_BOUND, ratio_2deg_dbc=-33.0, idd_ma=3.2, cg_db=4.0),
                       GOALS) == []


@pytest.mark.parametrize("change, words", [
    ({"modulation": size.MODULATION_BOUND + 0.001}, "modulation"),
    ({"rf_vds_margin_v": -0.001}, "rf out of saturation"),
    ({"bleeder_vds_margin_v": -0.001}, "bleeder out of saturation"),
    ({"quad_loss": size.QUAD_LOSS_BOUND + 0.001}, "quad loses"),
    ({"ratio_2deg_dbc": -32.99}, "LO ratio"),
    ({"idd_ma": 3.201}, "core current"),
    ({"cg_db": 3.999}, "conversion gain"),
])
def test_rules_break_just_past_each_limit(change, words):
    broken = size.misses(figures(**change), GOALS)
    assert len(broken) == 1 and words in broken[0]


def test_targets_need_their_rows(spec):
    assert goals.target(spec, "lo_ratio_dbc") == -33.0
    assert goals.target(spec, "idd_ma") == pytest.approx(3.6)
    assert goals.target(spec, "cg_db") == 4.0
    # the core keeps the bias cell's room below the supply-current target
    assert goals.targets(spec) == {"cg": 4.0, "ratio": -33.0, "current": pytest.approx(3.2, abs=1e-9)}
    with pytest.raises(size.SizingError, match="lo_ratio_dbc"):
        goals.target({"targets": {}}, "lo_ratio_dbc")
    with pytest.raises(size.SizingError, match="cg_db"):
        goals.target({"targets": {"cg_db": {"min": 3.0}}}, "cg_db")


def test_bad_specification_writes_nothing(spec, tmp_path):
    broken = {**spec, "plan": {key: value for key, value in spec["plan"].items() if key != "f_lo_hz"}}
    with pytest.raises(benches.BenchError, match="plan.f_lo_hz"):
        size.run(broken, TABLES, tmp_path, steer=False)
    untargeted = {**spec, "targets": {}}
    with pytest.raises(size.SizingError, match="targets.cg_db"):
        size.run(untargeted, TABLES, tmp_path, steer=False)
    assert list(tmp_path.iterdir()) == []


def test_garbled_table_writes_nothing(spec, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.glob("*.csv"):
        (folder / path.name).symlink_to(path)
    (folder / "sg13_lv_nmos_tt.csv").unlink()
    (folder / "sg13_lv_nmos_tt.csv").write_text("# generated by aalsize.tables device=sg13_lv_nmos corner=tt width_um=10\nl_um\n")
    with pytest.raises(tables.TableError):
        size.run(spec, folder, tmp_path / "out", steer=False)
    assert not (tmp_path / "out" / "shmixer.json").exists()


def test_built_record_holds_only_checked_sizes(built):
    assert record.check(built["devices"]) == built["devices"]
    assert built["report"]["steered"] is True


def test_modulation_and_headroom_are_reported_at_every_corner(built, spec):
    simulated = built["report"]["simulated"]
    assert set(simulated) == {corner.name for corner in corners.ci(spec)}
    for found in simulated.values():
        for key in ("modulation", "ratio_2deg_dbc", "ratio_5deg_dbc", "e_min_v", "cs_min_v", "vif_dc_v",
                    "vb_bleed_v", "quad_loss", "misses"):
            assert key in found
        assert found["misses"] == size.misses(found, built["report"]["targets"])
    for name in ("tt", "ss_hot_low"):
        assert "shorted_2deg_dbc" in simulated[name]


def test_summary_says_which_runs_were_not_made(built):
    text = size.summary(built["report"], BUILT)
    assert "nan" not in text
    # the corner table's rows, which have 15 cells; the bias and two-tone tables name the corners too
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()
            if line.startswith("| ") and line.count("|") == 16}
    for name, found in built["report"]["simulated"].items():
        assert ("not run" in rows[name]) == ("shorted_2deg_dbc" not in found)
    assert "not run" in rows["ss_cold_low"] and "not run" not in rows["tt"]


@pytest.fixture(scope="module")
def at_tt(built, spec, tt, schematic, tmp_path_factory):
    bias = built["report"]["prediction"]["bias"]
    folder = tmp_path_factory.mktemp("tt")
    return benches.conv(spec, tt, bias, folder / "conv", schematic), benches.ac(spec, tt, bias, folder / "ac", schematic)


def test_predicted_gain_against_ngspice(built, at_tt):
    # band of 2 dB, the plan's
    assert at_tt[0]["cg_db"] == pytest.approx(built["report"]["prediction"]["schematic_cg_db"], abs=2.0)


def test_predicted_current_against_ngspice(built, at_tt):
    # band of 15 percent, the plan's
    assert at_tt[0]["idd_ma"] == pytest.approx(built["report"]["prediction"]["schematic_idd_ma"], rel=0.15)


def test_predicted_resonance_against_ngspice(built, at_tt):
    # band of 5 percent, the plan's; the .ac biases the quad at its LO-on mean current with the LO off, and
    # the schematic lacks the wiring that the layout's prediction carries
    assert at_tt[1]["peak_hz"] == pytest.approx(built["report"]["prediction"]["schematic_resonance_hz"], rel=0.05)
    # The .ac's quad bias draws the LO-on current that the layout's prediction gives. The schematic's gate has
    # no wiring and swings 7 percent further, so its LO-on current lies above that.
    assert at_tt[1]["idd_ma"] == pytest.approx(built["report"]["prediction"]["idd_ma"], rel=0.05)


def test_predicted_resonance_against_the_extracted_netlist(built, spec, tt, tmp_path, at_tt):
    netlists = benches.extracted(tmp_path, OWN)
    found = benches.ac(spec, tt, built["report"]["prediction"]["bias"], tmp_path / "ac", netlists)
    assert found["peak_hz"] == pytest.approx(built["report"]["prediction"]["resonance_hz"], rel=0.05)
    # the layout's wire resistance must neither starve the quad nor damp the tank
    assert found["idd_ma"] == pytest.approx(at_tt[1]["idd_ma"], rel=0.05)
    assert found["gain_peak"] == pytest.approx(at_tt[1]["gain_peak"], rel=0.10)


def test_unknown_kit_fails(spec, tt, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        benches.devices(tt, {}, tmp_path, kit="nokit")


def steered(**changes):
    found = {"modulation": 0.85, "ratio_2deg_dbc": -35.0, "idd_ma": 2.5, "cg_db": 6.0}
    found.update(changes)
    return size.steering(found, GOALS)


def test_steering_holds_a_corner_that_meets_every_rule():
    assert steered() == 0.0


def test_steering_lowers_the_bias_just_past_the_ratio_or_current_target():
    assert steered(ratio_2deg_dbc=-33.0) == 0.0
    assert steered(ratio_2deg_dbc=-32.99) == -size.BIAS_STEP
    assert steered(idd_ma=3.2) == 0.0
    assert steered(idd_ma=3.201) == -size.BIAS_STEP
    # the ratio outranks the gain
    assert steered(ratio_2deg_dbc=-32.99, cg_db=3.0) == -size.BIAS_STEP


def test_steering_raises_the_bias_for_gain_or_modulation_only_with_ratio_room():
    room = GOALS["ratio"] - size.RATIO_ROOM
    assert steered(cg_db=3.999) == size.BIAS_STEP
    assert steered(cg_db=4.0) == 0.0
    assert steered(modulation=size.MODULATION_BOUND + 0.001) == size.BIAS_STEP
    assert steered(modulation=size.MODULATION_BOUND) == 0.0
    for change in ({"cg_db": 3.0}, {"modulation": 0.95}):
        assert steered(ratio_2deg_dbc=room - 0.001, **change) == size.BIAS_STEP
        assert steered(ratio_2deg_dbc=room, **change) == 0.0


def test_steering_steps_by_20_mv():
    assert steered(ratio_2deg_dbc=-32.99) == -0.02
    assert steered(idd_ma=3.201) == -0.02
    assert steered(cg_db=3.999) == 0.02
    assert steered(modulation=size.MODULATION_BOUND + 0.001) == 0.02


def transient_at(job):
    """Figures whose LO ratio asks for a lower bias after every round, with the vb_lo they were taken at."""
    spec, corner, bias, folder, netlists, tables_folder, length = job
    return corner.name, {**figures(ratio_2deg_dbc=-20.0), "flo_if_dbc": -60.0, "f2lo_if_dbc": -60.0,
                         "gate_amplitude_v": 0.6, "simulated_vb_lo": bias["vb_lo"]}


def extra_figure(job):
    kind, spec, corner, bias, folder, netlists = job
    return kind, corner.name, -40.0


@pytest.fixture(scope="module")
def steered_run(spec, tmp_path_factory):
    # run() forks its workers, so they see the stand-ins set on the modules here
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(size, "_evaluate", transient_at)
        patch.setattr(size, "_extra", extra_figure)
        patch.setattr(size, "_held", lambda *args: {"error": "held-code transients left out"})
        patch.setattr(size, "_mismatch", lambda *args: {"error": "mismatch samples left out"})
        patch.setattr(size, "_twotone", lambda *args: {"error": "two-tone transients left out"})
        patch.setattr(benches, "prepare", lambda *args: None)
        _, report = size.run(spec, TABLES, tmp_path_factory.mktemp("steered"), workers=2)
    return report


def test_steered_vb_lo_is_the_one_last_simulated(steered_run, designed):
    assert set(steered_run["simulated"]) == set(designed.corner_bias)
    for name, found in steered_run["simulated"].items():
        assert found["vb_lo"] == found["simulated_vb_lo"] == steered_run["bias"][name]["vb_lo"]
        # the ratio asked for a step after every round
        start = designed.corner_bias[name]["vb_lo"]
        assert found["vb_lo"] == pytest.approx(start - size.STEERING_ROUNDS * size.BIAS_STEP, abs=1e-9)


def test_gate_check_takes_the_schematic_prediction(steered_run):
    prediction, gate = steered_run["prediction"], steered_run["gate_amplitude"]
    assert prediction["schematic_gate_amplitude_v"] != pytest.approx(prediction["gate_amplitude_v"], rel=0.01)
    assert gate["predicted_v"] == prediction["schematic_gate_amplitude_v"]
    assert gate["simulated_v"] == 0.6


def test_steered_run_that_misses_its_ratio_names_it(steered_run):
    row = {row["target"]: row for row in steered_run["judged"]}["lo_ratio_dbc"]
    assert row["verdict"] == "missed" and row["steered"][0] == -20.0


def square_law_table(threshold, gain):
    """A table of ID = gain (VGS - threshold)^2 per um of width, the same at every finger width and bias."""
    gate = np.round(np.arange(0.0, 1.3251, 0.005), 6)
    axes = {"finger_um": tables.FINGER_WIDTHS, "l_um": (LENGTH,), "temp_c": (27.0,), "vsb": (0.0, 0.2),
            "vds": (0.2, 0.3, 0.4)}
    rows = []
    for grid in itertools.product(*axes.values()):
        width = grid[0] * tables.FINGERS
        current = width * (gain * np.clip(gate - threshold, 0, None) ** 2 + 1e-15)
        for vgs, ids in zip(gate, current):
            rows.append((*grid, vgs, ids, 1e-6, 1e-9, 1e-15, 1e-16, 1e-16, 1e-16, 1e-16, 1e-16, threshold, 0.1))
    frame = pd.DataFrame(rows, columns=tables.COLUMNS)
    return tables.Table(frame, "sg13_lv_nmos", "tt", tables.FINGERS, source="square law")


def test_quad_currents_on_a_square_law_against_the_closed_form():
    # Both devices of a side conduct throughout: K ((b - vt + a cos x)^2 + (b - vt - a cos x)^2) has a mean of
    # K (2 (b - vt)^2 + a^2) and a 2f_LO amplitude of K a^2.
    threshold, gain, bias, amplitude, width = 0.3, 200e-6, 0.7, 0.25, 8.0
    table = square_law_table(threshold, gain)
    mean, second = size.quad_currents(table, 27.0, width, bias, amplitude, 0.3, length=LENGTH)
    overdrive = bias - threshold
    assert mean == pytest.approx(width * gain * (2 * overdrive ** 2 + amplitude ** 2), rel=0.01, abs=0)
    assert second == pytest.approx(width * gain * amplitude ** 2, rel=0.01, abs=0)


def test_drain_and_source_admittances_count_the_units_on_their_nodes(spec, built, tmp_path):
    design = size.Design(spec, TABLES, tmp_path)
    units = core.transistors(record.check(built["devices"]))
    on_e = sum(1 for unit in units if unit["drain"] == "e_p")
    on_cs = sum(1 for unit in units if unit["source"] == "cs_p")
    quad = {"cjd": 1e-15, "cgd": 2e-15, "cgdol": 4e-15}
    rf = {"gm": 1e-3, "gmb": 2e-4, "gds": 5e-5, "cgs": 1e-14, "cgsol": 3e-15, "cjs": 2e-15}
    drain, source = design.admittances(design.tt, {"quad": quad, "rf": rf}, wiring=False)
    assert on_e == 8 and on_cs == 8
    assert drain == pytest.approx(on_e * 7e-15, rel=1e-9, abs=0)
    assert source(1e9) == pytest.approx(on_cs * (1.25e-3 + 2j * math.pi * 1e9 * 1.5e-14), rel=1e-9, abs=0)
    wired, _ = design.admittances(design.tt, {"quad": quad, "rf": rf})
    assert wired - drain == pytest.approx(size.WIRING_E, rel=1e-9, abs=0)


def test_corner_vb_rf_at_the_density_of_the_core_current(designed):
    rf = designed.devices["rf"]
    for corner in designed.corners:
        bias = designed.corner_bias[corner.name]
        # the core current splits between the two sides and each side's tail between its two RF devices
        density = bias["core_current"] / 2 / 2 / (size.UNITS * rf["w"])
        vgs = designed.nmos(corner).at_id_w(density, temp=corner.temp, length=size.RF_LENGTH,
                                            vds=goals.IF_SHARE * corner.vdd - designed.cs_level,
                                            vsb=designed.cs_level, finger=size.RF_FINGER).vgs
        assert bias["vb_rf"] == pytest.approx(designed.cs_level + vgs, abs=1e-4), corner.name


def test_corner_vb_rf_draws_the_core_current(designed, tmp_path):
    rf = designed.devices["rf"]
    for corner in designed.corners:
        bias = designed.corner_bias[corner.name]
        point = ("sg13_lv_nmos", rf["w"], rf["l"], rf["ng"], bias["vb_rf"] - designed.cs_level,
                 goals.IF_SHARE * corner.vdd - designed.cs_level, designed.cs_level)
        found = benches.devices(corner, {"rf": point}, tmp_path / corner.name)
        # Four RF devices of four units each. The band of 10 percent allows for the table's reading against
        # the model's .op, and a bias for the mean current alone draws half.
        assert found["rf"]["ids"] * 4 * size.UNITS == pytest.approx(bias["core_current"], rel=0.10, abs=0), \
            corner.name


@pytest.mark.xfail(strict=True, reason="listed miss: the linear network model puts the modulation near 1.5 against "
                   "0.92 in the transient at tt, since it leaves out the RF pair's cut-off once the tail's 2f_LO "
                   "amplitude passes its mean")
def test_conversion_modulation_against_the_prediction(built, at_tt):
    assert at_tt[0]["modulation"] == pytest.approx(built["report"]["prediction"]["schematic_tail_modulation"],
                                                   abs=0.15)


@pytest.mark.parametrize("simulated, missed", [(1.0499, False), (0.9501, False), (1.0501, True), (0.9499, True)])
def test_gate_check_just_past_its_band_in_both_senses(simulated, missed):
    found = size.gate_check(1.0, simulated)
    assert (found["miss"] is not None) == missed
    assert found["error"] == pytest.approx(simulated - 1, abs=1e-12)


def test_gate_amplitude_against_the_transient(built, at_tt):
    # the schematic's gate net has only the quad's gates on it
    assert at_tt[0]["gate_amplitude_v"] == pytest.approx(
        built["report"]["prediction"]["schematic_gate_amplitude_v"], rel=0.05, abs=0)


def test_ratio_follows_the_phase_error(built, spec, tt, schematic, tmp_path):
    # A single phase moved by d leaves an f_LO term in proportion to sin(d / 2), so 5 degrees stands
    # 20 log10(sin 2.5 deg / sin 1 deg) = 7.96 dB above 2 degrees. The bench also shows a small f_LO residue
    # with no error (-51 dBc at tt on this build), whose cross term with the error's term changes sign with
    # the error. The mean of the powers at +d and -d leaves it out.
    bias = built["report"]["bias"]["tt"]
    power = {}
    for degrees in (2.0, 5.0):
        found = [benches.ratio(spec, tt, bias, tmp_path / f"ratio_{sign * degrees:g}", schematic, sign * degrees)
                 for sign in (1, -1)]
        power[degrees] = 10 * math.log10(sum(10 ** (value / 10) for value in found) / 2)
    expected = 20 * math.log10(math.sin(math.radians(2.5)) / math.sin(math.radians(1.0)))
    assert expected == pytest.approx(7.96, abs=0.005)
    assert power[5.0] - power[2.0] == pytest.approx(expected, abs=0.3)


def test_cmim_constants_against_the_kit(tmp_path):
    # The kit's cap_cmim at the typical corner at two square sides: at 5 um the edge term is 2 percent of
    # the capacitance, at 40 um the area term is all but all of it, so the two runs separate the two terms.
    sides = (5.0, 40.0)
    frequency = 1e6
    lines = [".lib cornerCAP.lib cap_typ"]
    for index, side in enumerate(sides, 1):
        lines += [f"v{index} n{index} 0 dc 0 ac 1", f"xc{index} n{index} 0 cap_cmim w={side}u l={side}u"]
    found = ngspice_lines(tmp_path, [*lines, ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
                                     "print " + " ".join(f"mag(i(v{index}))" for index in range(1, len(sides) + 1)),
                                     ".endc"])
    kit = [found[f"mag(i(v{index}))"] / (2 * math.pi * frequency) for index in range(1, len(sides) + 1)]
    ours = [size.cmim_capacitance(side) for side in sides]
    for mine, theirs in zip(ours, kit):
        assert mine == pytest.approx(theirs, rel=0.02, abs=0)

    def terms(capacitances):
        # area term in F/um2 and edge term in F/um of C = area side^2 + edge 4 side at the two sides
        (small, large), (c_small, c_large) = sides, capacitances
        area = (c_large / large - c_small / small) / (large - small)
        return area, (c_small / small - area * small) / 4

    # the area and edge terms of cmim_capacitance, CMIM_AREA and CMIM_EDGE, against the kit's, each within 2 percent
    for mine, theirs in zip(terms(ours), terms(kit)):
        assert mine == pytest.approx(theirs, rel=0.02, abs=0)


def test_extracted_view_saves_only_nets_it_has(tmp_path):
    # the own extracted core names its fingers X0, X1, ... and its gate nets after their places, so a bench on
    # it may save only the top cell's nets and the spiral current
    own = tmp_path / "shmixer.spice"
    own.write_text("* stand-in\n")
    netlists = benches.extracted(tmp_path, own)
    saved = benches._saves(benches.HEADROOM_DEVICES, not netlists.extracted)
    assert netlists.extracted and not any("xcore" in name for name in saved)
    assert {"v(xdut.e_p)", "v(xdut.cs_p)", "v(xdut.cs_n)", "i(l.xdut.xle1.l1)"} <= set(saved)
    schematic = benches._saves(benches.HEADROOM_DEVICES)
    assert "v(xdut.xcore.g_lo_0)" in schematic and len(schematic) == len(saved) + 1 + len(benches.HEADROOM_DEVICES)


def test_two_tone_at_the_held_tt_code_against_a_second_plan(built, spec, tt, schematic, tmp_path):
    # A second pair of tones 4 MHz apart at -30 dBm needs a window of 250 ns, an eighth of the plan's. The
    # third-order products of a weak nonlinearity do not depend on the level or the spacing, so its IIP3
    # must agree with the sizing's run at tt within 1 dB, which a factor of 2 in power would break.
    found = built["report"]["twotone"]
    assert "error" not in found, found.get("error")
    sized = found["corners"]["tt"]
    second = {**spec, "plan": {**spec["plan"], "twotone_hz": [2.408e9, 2.412e9], "twotone_dbm": -30.0}}
    run = benches.twotone(second, tt, sized["bias"], tmp_path / "twotone", schematic)
    assert run["product_hz"] == [4e6, 16e6]
    assert run["iip3_dbm"] == pytest.approx(sized["iip3_dbm"], abs=1.0)
    assert run["idd_ma"] == pytest.approx(sized["idd_ma"], rel=0.05, abs=0)


def test_the_mismatch_samples_ran_at_the_held_tt_code(built, spec):
    found = built["report"]["mismatch"]
    assert "error" not in found, found.get("error")
    assert sorted(int(seed) for seed in found["samples"]) == list(mismatch.SEEDS)
    centre = window.load(window.path_for(spec), spec, built["devices"])["processes"]["tt"]["centre_v"]
    assert found["vb_lo"] == pytest.approx(centre, abs=1e-5)


class MismatchSamples:
    """A stand-in for the process pool that gives each mismatch job a figure from a table."""
    ratios = {1: {2.0: -32.5, -2.0: -36.0}, 2: {2.0: -37.0, -2.0: -31.0}}

    def submit(self, function, job):
        kind, spec, corner, bias, folder, netlists, seed, error = job
        future = Future()
        if kind == "conv":
            future.set_result((kind, seed, error, {"cg_db": 6.0, "flo_if_dbc": -40.0, "f2lo_if_dbc": -40.0}))
        else:
            future.set_result((kind, seed, error, self.ratios.get(seed, {}).get(error, -40.0)))
        return future


def test_each_seed_takes_its_worse_sign_in_either_order(spec, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(size, "_window", lambda *args: ({}, None))
    monkeypatch.setattr(window, "held_bias", lambda *args: {"vb_lo": 0.3})
    found = size._mismatch(spec, SimpleNamespace(tt=tt), None, tmp_path, None, MismatchSamples())
    either = found["spreads"]["ratio_either"]
    # seed 1 is worse at +2 degrees and seed 2 at -2 degrees, and both lie above the target of -33 dBc
    assert (either["worst"], either["seed"], either["beyond_target"]) == (-31.0, 2, 2)


def test_the_mismatch_samples_add_to_the_phase_term_as_vectors(built):
    # At each seed the ratio at +2 and -2 degrees is the phase term plus and minus the mismatch term, so the mean
    # power of the two signs is the phase term's power, from the run without mismatch, plus the power of the
    # ratio without phase error.
    found = built["report"]["mismatch"]
    power = lambda dbc: 10 ** (np.asarray(dbc) / 10)
    samples = found["samples"].values()
    both = np.mean([(power(sample["ratio_+2"]) + power(sample["ratio_-2"])) / 2 for sample in samples])
    phase = (power(found["nominal"]["ratio_+2"]) + power(found["nominal"]["ratio_-2"])) / 2
    alone = np.mean([power(sample["ratio_+0"]) for sample in samples])
    assert 10 * math.log10(both) == pytest.approx(10 * math.log10(phase + alone), abs=0.3)
