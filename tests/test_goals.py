import copy
import json
import math
import subprocess

import pytest

from aalsize import __main__ as cli, spec as specification
from aalsize.mixer import area, goals, sizes as record
from test_make import AREA_RESULT, project, quad_choice
from test_sizing import BUILT, TABLES

LIMITS = {"cg_db": ("min", 4.0), "idd_ma": ("max", 3.2), "lo_ratio_dbc": ("max", -33.0),
          "flo_if_dbc": ("max", -33.0), "f2lo_if_dbc": ("max", -33.0)}
FIGURES = {"cg_db": "cg_db", "idd_ma": "idd_ma", "lo_ratio_dbc": "ratio_2deg_dbc", "flo_if_dbc": "flo_if_dbc",
           "f2lo_if_dbc": "f2lo_if_dbc"}


@pytest.fixture(scope="module")
def spec():
    return specification.load()


def figures(**changes):
    found = {"cg_db": 6.0, "idd_ma": 2.0, "ratio_2deg_dbc": -35.0, "flo_if_dbc": -60.0, "f2lo_if_dbc": -60.0}
    return {**found, **changes}


def report(simulated=None, held=None, twotone=None, spreads=None, **prediction):
    return {"prediction": {"schematic_cg_db": 9.0, "schematic_idd_ma": 2.0, **prediction},
            "simulated": simulated, "held": held, "steered": simulated is not None,
            "twotone": twotone if twotone is not None else {"error": "no study"},
            "mismatch": {"spreads": spreads} if spreads is not None else {"error": "no study"}}


def spreads(**worst):
    found = {"ratio_either": -33.0, "flo_if": -40.0, "f2lo_if": -40.0, **worst}
    return {key: {"worst": value, "seed": 7} for key, value in found.items()}


def by_target(rows):
    return {row["target"]: row for row in rows}


def test_default_sizing_meets_every_target_it_judges(spec):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make test sizes it")
    built = json.loads(BUILT.read_text())
    rows = by_target(built["report"]["judged"])
    assert built["missed"] == []
    assert {name for name, row in rows.items() if row["verdict"] == "met"} == {*LIMITS, "iip3_dbm", *goals.SAMPLED}
    assert rows["area_um2"]["verdict"] == "not judged"
    assert rows["iip3_dbm"]["limit"] == -5.0 and rows["lo_ratio_dbc_mc"]["limit"] == -31.0
    assert rows["cg_db"]["limit"] == 4.0 and rows["idd_ma"]["limit"] == pytest.approx(3.2)
    # the worst steered gain is the least over the corners the record holds
    least = min(built["report"]["simulated"].items(), key=lambda item: item[1]["cg_db"])
    assert rows["cg_db"]["steered"] == [pytest.approx(least[1]["cg_db"]), least[0]]


@pytest.mark.parametrize("name", LIMITS)
def test_each_target_holds_at_its_limit_and_misses_just_past_it(spec, name):
    side, limit = LIMITS[name]
    past = limit - 0.001 if side == "min" else limit + 0.001
    key = FIGURES[name]
    at = by_target(goals.judge(spec, report({"tt": figures(**{key: limit})})))[name]
    assert at["verdict"] == "met" and at["misses"] == []
    missed = by_target(goals.judge(spec, report({"tt": figures(), "ss_hot_low": figures(**{key: past})})))[name]
    assert missed["verdict"] == "missed" and len(missed["misses"]) == 1
    assert f"({name})" in missed["misses"][0] and "steered at ss_hot_low" in missed["misses"][0]


@pytest.mark.parametrize("name, key", [("cg_db", "schematic_cg_db"), ("idd_ma", "schematic_idd_ma")])
def test_a_prediction_just_past_its_limit_misses_without_transients(spec, name, key):
    side, limit = LIMITS[name]
    rows = by_target(goals.judge(spec, report(**{key: limit})))
    assert rows[name]["verdict"] == "met"
    rows = by_target(goals.judge(spec, report(**{key: limit - 0.001 if side == "min" else limit + 0.001})))
    assert rows[name]["verdict"] == "missed" and "predicted at tt" in rows[name]["misses"][0]
    assert rows["lo_ratio_dbc"]["verdict"] == "not judged" and "--no-steer" in rows["lo_ratio_dbc"]["reason"]


def test_a_prediction_past_its_limit_gives_way_to_the_transients(spec):
    row = by_target(goals.judge(spec, report({"tt": figures(cg_db=4.0)}, schematic_cg_db=3.9)))["cg_db"]
    assert row["predicted"] == (3.9, "tt") and row["verdict"] == "met"
    row = by_target(goals.judge(spec, report({"tt": figures(cg_db=3.999)}, schematic_cg_db=9.0)))["cg_db"]
    assert row["verdict"] == "missed" and "steered at tt" in row["misses"][0]


@pytest.mark.parametrize("name", ["cg_db", "lo_ratio_dbc"])
def test_worst_corner_is_picked_in_either_order(spec, name):
    side, _ = LIMITS[name]
    key = FIGURES[name]
    good, bad = (6.0, 5.0) if side == "min" else (-36.0, -35.0)
    for first, second in ((good, bad), (bad, good)):
        simulated = {"ff_cold_high": figures(**{key: first}), "ss_hot_low": figures(**{key: second})}
        worst = by_target(goals.judge(spec, report(simulated)))[name]["steered"]
        assert worst == (bad, "ff_cold_high" if first == bad else "ss_hot_low")


def test_a_held_extreme_past_its_limit_misses(spec):
    held = {"processes": {"ss": {"centre_v": 0.28, "corners": {"ss_hot_low": figures(cg_db=3.9),
                                                                  "ss_cold_low": figures(cg_db=8.0)}}}}
    row = by_target(goals.judge(spec, report({"tt": figures()}, held)))["cg_db"]
    assert row["held"] == (3.9, "ss_hot_low") and row["verdict"] == "missed"
    assert "held at ss_hot_low" in row["misses"][0]
    # a study that could not be used leaves the held column empty
    row = by_target(goals.judge(spec, report({"tt": figures()}, {"error": "no study"})))["cg_db"]
    assert row["held"] is None and row["verdict"] == "met"


@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "6.0"])
def test_a_missing_or_garbled_figure_fails(spec, value):
    broken = figures()
    if value is None:
        del broken["ratio_2deg_dbc"]
    else:
        broken["ratio_2deg_dbc"] = value
    with pytest.raises(goals.SizingError, match="ss_hot_low has no figure ratio_2deg_dbc"):
        goals.judge(spec, report({"tt": figures(), "ss_hot_low": broken}))
    with pytest.raises(goals.SizingError, match="schematic_cg_db"):
        goals.judge(spec, report(schematic_cg_db=value))


def test_a_target_the_sizing_cannot_reach_stops_it_and_is_named(tmp_path, capsys, monkeypatch):
    path = tmp_path / "shmixer.toml"
    path.write_text(specification.DEFAULT.read_text().replace("cg_db = { min = 3.0, margin = 1.0 }",
                                                               "cg_db = { min = 30.0, margin = 1.0 }"))
    # the default's quad, written for the edited text
    chosen = area.write(json.loads(AREA_RESULT.read_text()), tmp_path / "area.toml", specification.load(path))
    monkeypatch.setattr(area, "path_for", lambda spec: chosen)
    status = cli.main(["--spec", str(path), "size", "--tables", str(TABLES), "--to", str(tmp_path / "sizes"),
                       "--no-steer"])
    printed = capsys.readouterr()
    assert status == 1
    assert "conversion gain (cg_db)" in printed.err and "predicted at tt against 31 dB" in printed.err
    assert "| cg_db | min 31 |" in printed.out
    # the record is written, and nothing is drawn from it
    written = json.loads((tmp_path / "sizes" / "shmixer.json").read_text())
    assert len(written["missed"]) == 1
    with pytest.raises(record.SizesError, match="misses its targets"):
        record.read(tmp_path / "sizes" / "shmixer.json", specification.load(path))


def test_a_garbled_list_of_misses_is_refused(tmp_path, spec):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make test sizes it")
    built = json.loads(BUILT.read_text())
    for value in ("none", None, {"cg_db": 3.0}):
        broken = copy.deepcopy(built)
        broken["missed"] = value
        path = tmp_path / "shmixer.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(record.SizesError, match="missed targets is garbled"):
            record.read(path, spec)


def test_make_stops_before_drawing_a_missed_target(tmp_path):
    folder = project(tmp_path)
    spec = folder / "specs" / "shmixer.toml"
    spec.write_text(spec.read_text().replace("cg_db = { min = 3.0, margin = 1.0 }",
                                             "cg_db = { min = 30.0, margin = 1.0 }"))
    quad_choice(folder, "specs/shmixer.toml")
    for attempt in range(2):
        done = subprocess.run(["make", "-o", "build/.setup", "-o", "build/tables/.done", "SIZE_OPTIONS=--no-steer",
                               "netlist"], cwd=folder, capture_output=True, text=True)
        assert done.returncode != 0 and "conversion gain (cg_db)" in done.stderr, attempt
        assert (folder / "build" / "sizes" / "shmixer.json").is_file()
        assert not (folder / "build" / "netlist").exists()


@pytest.mark.parametrize("flo, f2lo", [(-30.0, -34.0), (-34.0, -30.0)])
def test_held_residue_target_is_the_lower_of_the_two_rows_in_either_order(spec, flo, f2lo):
    changed = copy.deepcopy(spec)
    changed["targets"]["flo_if_dbc"]["max"] = flo
    changed["targets"]["f2lo_if_dbc"]["max"] = f2lo
    # each row's target is its limit less the margin of 3 dB
    assert goals.held_goals(changed)["residue"] == -37.0


@pytest.mark.parametrize("first, second", [(0.7, 0.95), (0.95, 0.7)])
def test_worst_corner_in_both_orders(first, second):
    results = {"a": {"modulation": first}, "b": {"modulation": second}}
    assert goals.worst(results, "modulation") == (("a", first) if first > second else ("b", second))
    assert goals.worst(results, "modulation", greatest=False) == (("a", first) if first < second else ("b", second))


def test_worst_of_nothing_or_a_missing_figure_fails():
    with pytest.raises(goals.SizingError):
        goals.worst({}, "modulation")
    with pytest.raises(goals.SizingError, match="has no figure"):
        goals.worst({"a": {"modulation": 0.8}, "b": {}}, "modulation")
    for value in (math.nan, math.inf, True, "0.8"):
        with pytest.raises(goals.SizingError, match="has no figure"):
            goals.worst({"a": {"modulation": value}}, "modulation")


@pytest.mark.parametrize("first, second", [(-4.0, -5.0), (-5.0, -4.0)])
def test_iip3_takes_the_least_held_corner_and_holds_at_its_target(spec, first, second):
    twotone = {"corners": {"tt": {"iip3_dbm": first}, "ss_cold_low": {"iip3_dbm": second}}}
    row = by_target(goals.judge(spec, report({"tt": figures()}, twotone=twotone)))["iip3_dbm"]
    assert row["held"] == (-5.0, "tt" if first == -5.0 else "ss_cold_low") and row["verdict"] == "met"


def test_iip3_just_past_its_target_misses(spec):
    twotone = {"corners": {"tt": {"iip3_dbm": -3.0}, "ff_hot_high": {"iip3_dbm": -5.001}}}
    row = by_target(goals.judge(spec, report({"tt": figures()}, twotone=twotone)))["iip3_dbm"]
    assert row["verdict"] == "missed" and "IIP3 (iip3_dbm) -5.00 dBm held at ff_hot_high" in row["misses"][0]


def test_iip3_without_its_runs_is_not_judged_with_the_reason(spec):
    row = by_target(goals.judge(spec, report({"tt": figures()})))["iip3_dbm"]
    assert row["verdict"] == "not judged" and row["reason"] == "not run: no study"
    row = by_target(goals.judge(spec, report()))["iip3_dbm"]
    assert row["verdict"] == "not judged" and "--no-steer" in row["reason"]


@pytest.mark.parametrize("name, key", [("lo_ratio_dbc_mc", "ratio_either"), ("flo_if_dbc_mc", "flo_if"),
                                       ("f2lo_if_dbc_mc", "f2lo_if")])
def test_a_mismatch_row_holds_at_its_spare_and_misses_just_past_it(spec, name, key):
    at = by_target(goals.judge(spec, report({"tt": figures()}, spreads=spreads(**{key: -31.0}))))[name]
    assert at["verdict"] == "met" and at["sample"] == (-31.0, "seed 7")
    past = by_target(goals.judge(spec, report({"tt": figures()}, spreads=spreads(**{key: -30.999}))))[name]
    assert past["verdict"] == "missed" and "sample at seed 7 against -31 dBc" in past["misses"][0]


def test_mismatch_rows_without_their_runs_are_not_judged_and_a_garbled_spread_fails(spec):
    row = by_target(goals.judge(spec, report({"tt": figures()})))["lo_ratio_dbc_mc"]
    assert row["verdict"] == "not judged" and row["reason"] == "not run: no study"
    broken = spreads()
    broken["flo_if"]["worst"] = math.nan
    with pytest.raises(goals.SizingError, match="no worst sample of flo_if"):
        goals.judge(spec, report({"tt": figures()}, spreads=broken))
    del broken["flo_if"]
    with pytest.raises(goals.SizingError, match="no worst sample of flo_if"):
        goals.judge(spec, report({"tt": figures()}, spreads=broken))


def test_the_mismatch_bound_keeps_the_spare_on_the_side_of_the_row(spec):
    assert goals.mismatch_bound(spec, "lo_ratio_dbc") == -31.0
    assert goals.mismatch_bound(spec, "cg_db") == 4.0
    assert goals.limit(spec, "iip3_dbm") == -6.0
    with pytest.raises(goals.SizingError, match="targets.nf_dsb_db"):
        goals.limit(spec, "nf_dsb_db")
