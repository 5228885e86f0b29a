import json
import math

import pytest

from aalsize import spec as specification
from aalsize.mixer import goals, sizes as record, window
from test_sizing import BUILT

LIMITS = {"cg": 4.0, "current": 3.2, "ratio": -33.0, "residue": -33.0}


@pytest.fixture(scope="module")
def spec():
    return specification.load()


def passing(**changes):
    found = {"cg_db": 6.0, "idd_ma": 2.0, "ratio_2deg_dbc": -35.0, "flo_if_dbc": -60.0, "f2lo_if_dbc": -60.0}
    found.update(changes)
    return found


def test_extremes_cross_supply_and_temperature_with_the_process_passives(spec):
    found = window.extremes(spec, "ss", "wcs")
    assert [(corner.name, corner.vdd, corner.temp) for corner in found] == [
        ("ss_cold_low", 1.08, -40.0), ("ss_cold_high", 1.32, -40.0), ("ss_hot_low", 1.08, 125.0),
        ("ss_hot_high", 1.32, 125.0)]
    assert {(corner.process, corner.res, corner.cap) for corner in found} == {("ss", "wcs", "wcs")}
    assert window.room(spec, "ff", "bcs").vdd == 1.2 and window.room(spec, "ff", "bcs").temp == 27.0


def test_held_value_hand_calculation(spec):
    hot, cold = window.extremes(spec, "tt", "typ")[2], window.extremes(spec, "tt", "typ")[0]
    # 0.35 V at 27 C less 0.3 mV/K over 98 K, and plus it over 67 K
    assert window.held(0.35, -0.3e-3, hot, spec) == pytest.approx(0.3206, abs=1e-9)
    assert window.held(0.35, -0.3e-3, cold, spec) == pytest.approx(0.3701, abs=1e-9)


def test_the_grid_holds_both_ends_of_its_range():
    assert window.grid(0.08, 0.46) == [round(0.08 + 0.02 * index, 6) for index in range(20)]
    # ends between grid points widen to the next point outside
    assert window.grid(0.0212, 0.5002) == [round(0.02 + 0.02 * index, 6) for index in range(26)]


class FixedDesign:
    cs_level = 0.3

    def corner_rf_vgs(self, corner):
        return 0.45


def test_each_extreme_is_swept_over_the_held_values_of_every_coefficient(spec, tmp_path):
    swept = {}
    for (kind, name, value), *_ in window.sweep_jobs(spec, FixedDesign(), tmp_path, None):
        swept.setdefault((kind, name), []).append(value)
    for process, passive in window.PROCESSES:
        assert swept[("room", process)] == window.grid(window.SWEEP_LOW, window.SWEEP_HIGH)
        # the cold extremes move vb_lo up and the hot ones down, so both ends are taken from the coefficients
        for corner in window.extremes(spec, process, passive):
            values = swept[("extreme", corner.name)]
            for coefficient in window.COEFFICIENTS:
                assert min(values) <= window.held(window.SWEEP_LOW, coefficient, corner, spec) + 1e-9
                assert max(values) >= window.held(window.SWEEP_HIGH, coefficient, corner, spec) - 1e-9
    # 0.32 V plus 0.6 mV/K over 67 K is 0.3602 V at -40 C, and 0 V less it over 98 K is -0.0588 V at 125 C
    assert swept[("extreme", "tt_cold_low")][0] == 0.0 and swept[("extreme", "tt_cold_low")][-1] == 0.38
    assert swept[("extreme", "tt_hot_high")][0] == -0.06 and swept[("extreme", "tt_hot_high")][-1] == 0.32


def test_the_ratio_runs_at_the_extremes_and_not_at_27_c(spec, tmp_path, monkeypatch):
    calls = []

    def conv(spec, corner, bias, folder, netlists):
        calls.append(("conv", corner.name))
        return {"cg_db": 6.0}

    def ratio(spec, corner, bias, folder, netlists, degrees):
        calls.append(("ratio", corner.name, degrees))
        return -35.0
    monkeypatch.setattr(window.benches, "conv", conv)
    monkeypatch.setattr(window.benches, "ratio", ratio)
    bias = {"vb_lo": 0.3, "vb_rf": 0.75, "if_target": 0.744}
    room = window.room(spec, "tt", "typ")
    _, found = window._run((("room", "tt", 0.3), spec, room, bias, tmp_path / "room", None))
    assert calls == [("conv", "tt_room")] and "ratio_2deg_dbc" not in found
    calls.clear()
    hot = window.extremes(spec, "tt", "typ")[3]
    _, found = window._run((("extreme", hot.name, 0.3), spec, hot, bias, tmp_path / "hot", None))
    assert calls == [("conv", "tt_hot_high"), ("ratio", "tt_hot_high", 2.0)]
    assert found["ratio_2deg_dbc"] == -35.0 and found["bias"] == bias


def test_goals_add_the_residue_target(spec):
    assert goals.held_goals(spec) == {"cg": 4.0, "ratio": -33.0, "current": pytest.approx(3.2), "residue": -33.0}


def test_every_target_holds_at_its_limit():
    assert goals.failures(passing(cg_db=4.0, idd_ma=3.2, ratio_2deg_dbc=-33.0, flo_if_dbc=-33.0,
                                   f2lo_if_dbc=-33.0), LIMITS) == []


@pytest.mark.parametrize("change, key", [
    ({"cg_db": 3.999}, "cg_db"), ({"idd_ma": 3.201}, "idd_ma"), ({"ratio_2deg_dbc": -32.999}, "ratio_2deg_dbc"),
    ({"flo_if_dbc": -32.999}, "flo_if_dbc"), ({"f2lo_if_dbc": -32.999}, "f2lo_if_dbc")])
def test_each_target_fails_just_past_its_limit(change, key):
    broken = goals.failures(passing(**change), LIMITS)
    assert len(broken) == 1 and broken[0].startswith(key)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "6.0"])
def test_a_missing_or_garbled_figure_fails(value):
    found = passing(cg_db=value)
    assert goals.failures(found, LIMITS) == ["cg_db is missing"]
    del found["cg_db"]
    assert goals.failures(found, LIMITS) == ["cg_db is missing"]


VALUES = [0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37]


@pytest.mark.parametrize("verdicts, expected", [
    ([False, True, True, False, True, True, True, False], (0.34, 0.36)),
    ([False, True, True, True, False, True, True, False], (0.31, 0.33)),
    ([False, False, True, False, False, False, False, False], (0.32, 0.32)),
    ([False] * 8, None),
])
def test_window_is_the_widest_passing_run_in_either_order(verdicts, expected):
    assert window.window(VALUES, verdicts) == (pytest.approx(expected) if expected else None)


@pytest.mark.parametrize("verdicts", [
    [True, True, False, False, False, False, False, False],
    [False, False, False, False, False, True, True, True],
    [True] * 8,
])
def test_a_window_that_reaches_the_end_of_the_sweep_is_undecided(verdicts):
    with pytest.raises(window.WindowError, match="sweep must be widened"):
        window.window(VALUES, verdicts)


@pytest.mark.parametrize("values, verdicts", [
    (VALUES, [True] * 7),
    ([0.30], [True]),
    ([0.30, 0.32, 0.31], [True] * 3),
    ([0.30, 0.31, 0.33], [True] * 3),
])
def test_a_garbled_sweep_fails(values, verdicts):
    with pytest.raises(window.WindowError):
        window.window(values, verdicts)


def test_a_sweep_of_one_repeated_value_fails():
    # its steps are all equal, so only their sign refuses it
    with pytest.raises(window.WindowError, match="rise in even steps"):
        window.window([0.30, 0.30, 0.30], [False, True, False])


def test_choose_the_widest_narrowest_window_in_both_orders():
    narrow = {"tt": (0.30, 0.36), "ss": (0.32, 0.33), "ff": (0.25, 0.30)}
    wide = {"tt": (0.30, 0.34), "ss": (0.31, 0.33), "ff": (0.25, 0.28)}
    assert window.choose({0.0: narrow, -0.3e-3: wide}) == -0.3e-3
    assert window.choose({-0.3e-3: wide, 0.0: narrow}) == -0.3e-3


def test_choose_breaks_a_tie_by_the_total_width_in_both_orders():
    first = {"tt": (0.30, 0.34), "ss": (0.31, 0.33)}
    second = {"tt": (0.30, 0.35), "ss": (0.31, 0.33)}
    assert window.choose({0.0: first, -0.6e-3: second}) == -0.6e-3
    assert window.choose({-0.6e-3: second, 0.0: first}) == -0.6e-3


def test_choose_refuses_a_process_without_a_window():
    assert window.choose({0.0: {"tt": (0.3, 0.4), "ss": None}, -0.3e-3: {"tt": (0.3, 0.301), "ss": (0.3, 0.301)}}) \
        == -0.3e-3
    with pytest.raises(window.WindowError, match="without a window"):
        window.choose({0.0: {"tt": (0.3, 0.4), "ss": None}})
    with pytest.raises(window.WindowError):
        window.choose({})


def codes_inside(found, low, high, spare=window.DAC_SPARE):
    step = found["step_v"]
    return [code for code in range(window.DAC_CODES)
            if low + spare * step - 1e-9 <= found["base_v"] + code * step <= high - spare * step + 1e-9]


def test_dac_puts_two_codes_inside_every_window_in_either_order():
    windows = {"tt": (0.300, 0.340), "ss": (0.330, 0.400), "ff": (0.240, 0.280)}
    found = window.dac(windows)
    again = window.dac(dict(reversed(list(windows.items()))))
    assert found == again
    for name, (low, high) in windows.items():
        inside = codes_inside(found, low, high)
        assert len(inside) >= 2 and found["codes"][name] in inside


def test_dac_step_just_past_the_narrowest_window_fails():
    # two codes with a quarter step to spare at each edge need 1.5 steps of window
    windows = {"tt": (0.300, 0.315), "ss": (0.300, 0.330)}
    assert window.dac(windows, steps=(0.0100,))["step_v"] == 0.0100
    with pytest.raises(window.WindowError, match="no DAC step"):
        window.dac(windows, steps=(0.0101,))


def test_dac_takes_the_smallest_step_that_reaches_every_centre():
    # The codes must reach the centres 0.09 and 0.44 V with two codes to spare at each end, so 11 steps span
    # at least 0.35 V and s >= 31.8 mV. Two codes in each window would need only 21.6 mV.
    windows = {"low": (0.05, 0.13), "high": (0.40, 0.48)}
    assert window.dac(windows)["step_v"] == 0.0319
    with pytest.raises(window.WindowError, match="no DAC step"):
        window.dac(windows, steps=(0.0300, 0.0318))
    # without the margin 15 steps span the 0.35 V, s >= 23.33 mV
    assert window.dac(windows, margin=0)["step_v"] == 0.0234


def test_overlapping_windows_still_take_the_span_of_their_centres():
    found = window.dac({"tt": (0.222, 0.331), "ss": (0.268, 0.348), "ff": (0.150, 0.298)})
    # centres 0.2765, 0.308 and 0.224 V, 84 mV apart over 11 steps, so at least 7.6 mV a step
    assert found["step_v"] >= 0.0076
    for name, centre in (("tt", 0.2765), ("ss", 0.308), ("ff", 0.224)):
        assert abs(found["base_v"] + found["codes"][name] * found["step_v"] - centre) <= found["step_v"] / 2 + 1e-9


def test_dac_centre_code_is_the_nearest_to_the_centre():
    found = window.dac({"tt": (0.300, 0.360)}, steps=(0.01,))
    # codes centred on the window, 0.255 V and 10 mV a step, so code 7 at 0.325 V is nearest 0.33 V
    assert (found["base_v"], found["codes"]["tt"]) == (pytest.approx(0.255, abs=1e-9), 7)


def test_dac_range_is_centred_on_the_span_of_windows_whose_top_edges_differ():
    windows = {"early": (0.25, 0.29), "late": (0.26, 0.36)}
    # The span runs from 0.25 to 0.36 V, so code 7.5 lies at 0.305 V and code 0 at 0.23 V. The centres 0.27
    # and 0.31 V then take codes 4 and 8. Centred on the early window's top edge, code 0 would lie at 0.195 V.
    for order in (windows, dict(reversed(list(windows.items())))):
        found = window.dac(order, steps=(0.01,))
        assert found["base_v"] == pytest.approx(0.23, abs=1e-9)
        assert found["codes"] == {"early": 4, "late": 8}


@pytest.mark.parametrize("windows", [{}, {"tt": None}, {"tt": (0.35, 0.30)}, {"tt": (0.3,)}])
def test_dac_refuses_a_missing_or_garbled_window(windows):
    with pytest.raises(window.WindowError):
        window.dac(windows)


def result_file(tmp_path, spec, devices, **changes):
    result = {"coefficient_v_per_k": -0.3e-3, "dac": {"base_v": 0.2, "step_v": 0.01, "codes": {}},
              "processes": {}}
    for process, _ in window.PROCESSES:
        result["processes"][process] = {"low_v": 0.3, "high_v": 0.34, "centre_v": 0.32, "idd_ma": [1.9, 2.1],
                                        "if_amplitude_mv": [50.0, 60.0]}
        result["dac"]["codes"][process] = 12
    result["processes"]["ss"].update(changes)
    return window.write(result, tmp_path / "window.toml", spec, devices)


def test_the_result_belongs_to_its_sizes(tmp_path, spec):
    devices = record.check(json.loads(BUILT.read_text())["devices"])
    path = result_file(tmp_path, spec, devices)
    assert path.read_text().startswith("# written by aalsize window")
    assert window.load(path, spec, devices)["processes"]["ss"]["code"] == 12
    moved = {**devices, "quad": {**devices["quad"], "w": devices["quad"]["w"] + 2.0}}
    with pytest.raises(window.WindowError, match="other sizes"):
        window.load(path, spec, moved)
    other = {**spec, "identity": {**spec["identity"], "sha256": "0" * 64}}
    with pytest.raises(window.WindowError, match="another specification"):
        window.load(path, other, devices)


def test_a_missing_or_garbled_result_fails(tmp_path, spec):
    devices = record.check(json.loads(BUILT.read_text())["devices"])
    with pytest.raises(window.WindowError, match="no held-code window study"):
        window.load(tmp_path / "none.toml", spec, devices)
    path = result_file(tmp_path, spec, devices, centre_v=0.35)
    with pytest.raises(window.WindowError, match="outside its window"):
        window.load(path, spec, devices)
    path.write_text(path.read_text().replace("[processes.ss]", "[processes.ss"))
    with pytest.raises(window.WindowError, match="not TOML"):
        window.load(path, spec, devices)
    path = result_file(tmp_path, spec, devices)
    path.write_text(path.read_text().replace("centre_v", "middle_v"))
    with pytest.raises(window.WindowError, match="has no"):
        window.load(path, spec, devices)


def test_the_held_code_holds_every_target_at_each_window_centre():
    held = json.loads(BUILT.read_text())["report"]["held"]
    assert "error" not in held, held.get("error")
    assert {process for process, _ in window.PROCESSES} == set(held["processes"])
    for process, entry in held["processes"].items():
        assert len(entry["corners"]) == 4
        for name, found in entry["corners"].items():
            assert found["failures"] == [], (process, name)


def test_the_study_refuses_sizes_that_the_sizing_does_not_give(tmp_path, capsys):
    from aalsize.__main__ import main
    built = json.loads(BUILT.read_text())
    built["devices"]["quad"]["ng"] += 1
    built["devices"]["quad"]["w"] += 2.0
    moved = tmp_path / "shmixer.json"
    moved.write_text(json.dumps(built))
    assert main(["window", "--sizes", str(moved), "--work", str(tmp_path / "work"),
                 "--to", str(tmp_path / "window.toml")]) == 2
    assert "does not hold the sizes that the sizing gives now" in capsys.readouterr().err
    assert not (tmp_path / "window.toml").exists()


def test_held_bias_takes_the_centre_of_the_corners_process_moved_by_the_coefficient(spec):
    class FixedDesign:
        cs_level = 0.3

        def corner_rf_vgs(self, corner):
            return 0.45
    found = {"coefficient_v_per_k": -0.3e-3, "processes": {"tt": {"centre_v": 0.21}, "ss": {"centre_v": 0.24},
                                                          "ff": {"centre_v": 0.17}}}
    hot = window.extremes(spec, "ss", "wcs")[2]
    bias = window.held_bias(spec, FixedDesign(), found, hot)
    # 0.24 V at 27 C less 0.3 mV/K over 98 K
    assert bias["vb_lo"] == pytest.approx(0.2106, abs=1e-9) and bias["vb_rf"] == pytest.approx(0.75)
    assert bias["if_target"] == pytest.approx(0.62 * 1.08, abs=1e-4)
