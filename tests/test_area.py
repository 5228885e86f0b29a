import json

import pytest

from aalsize import spec as specification
from aalsize.mixer import area, size, window
from test_sizing import BUILT, TABLES


@pytest.fixture(scope="module")
def spec():
    return specification.load()


BOUND = -31.0


def entry(worst, lowest=0.2, gate=1.0):
    return {"worst_dbc": worst, "lowest_bias_v": lowest, "gate_area_um2": gate}


@pytest.mark.parametrize("first, second, chosen", [(1.0, 2.0, "a"), (2.0, 1.0, "b")])
def test_choice_takes_the_smallest_area_that_meets_the_bound_in_either_order(first, second, chosen):
    assert area.choose({"a": entry(-31.5, gate=first), "b": entry(-32.5, gate=second)}, BOUND) == chosen


def test_choice_passes_over_a_smaller_area_just_past_the_bound():
    assert area.choose({"small": entry(BOUND + 0.001, gate=1.0), "large": entry(BOUND, gate=4.0)}, BOUND) == "large"


def test_choice_takes_a_smaller_area_exactly_at_the_bound():
    assert area.choose({"small": entry(BOUND, gate=1.0), "large": entry(BOUND - 1.0, gate=4.0)}, BOUND) == "small"


@pytest.mark.parametrize("first, second, chosen", [(-30.5, -30.2, "a"), (-30.2, -30.5, "b")])
def test_choice_without_a_candidate_that_meets_takes_the_least_worst_in_either_order(first, second, chosen):
    assert area.choose({"a": entry(first, gate=1.0), "b": entry(second, gate=2.0)}, BOUND) == chosen


def test_choice_passes_over_a_candidate_just_below_the_bias_floor():
    candidates = {"low": entry(-33.0, area.BIAS_FLOOR - 0.001, gate=1.0), "kept": entry(-31.0, area.BIAS_FLOOR, 2.0)}
    assert area.choose(candidates, BOUND) == "kept"


def test_choice_fails_when_every_candidate_is_below_the_floor():
    with pytest.raises(area.AreaError, match="below"):
        area.choose({"a": entry(-33.0, 0.05)}, BOUND)


@pytest.mark.parametrize("worst", [float("nan"), None, "low", True])
def test_choice_refuses_a_garbled_worst_sample(worst):
    with pytest.raises(area.AreaError, match="no worst_dbc"):
        area.choose({"a": entry(-31.0), "b": entry(worst)}, BOUND)


def test_samples_take_the_worse_sign_of_each_seed(spec):
    values = {1: {2.0: -31.0, -2.0: -34.0}, 2: {2.0: -35.0, -2.0: -29.5}, 3: {2.0: -33.5, -2.0: -33.2}}
    found = area.samples(spec, values)
    assert (found["+2"]["worst"], found["+2"]["seed"]) == (-31.0, 1)
    assert (found["-2"]["worst"], found["-2"]["seed"]) == (-29.5, 2)
    assert found["either"]["mean"] == pytest.approx((-31.0 - 29.5 - 33.2) / 3)
    # against the row's limit of -30 dBc and the sizing's target of -33 dBc
    assert (found["either"]["beyond_limit"], found["either"]["beyond_target"]) == (1, 2)


def test_samples_refuse_a_seed_without_both_signs(spec):
    with pytest.raises(area.AreaError, match="no sample"):
        area.samples(spec, {1: {2.0: -31.0}})


def test_load_reads_the_choice_and_refuses_a_garbled_or_missing_file(tmp_path, spec):
    path = tmp_path / "area.toml"
    bound = f'specification_sha256 = "{spec["identity"]["sha256"]}"\n'
    path.write_text(bound + 'length_um = 0.5\noverdrive_v = -0.14\nw_um = 10.0\nng = 5\ndevices_sha256 = "ab"\n'
                    'worst_dbc = -31.9\n')
    assert area.load(path, spec)["length_um"] == 0.5
    path.write_text(path.read_text().replace("w_um = 10.0\n", ""))
    with pytest.raises(area.AreaError, match="has no"):
        area.load(path, spec)
    path.write_text(bound + 'length_um = "long"\noverdrive_v = -0.14\nw_um = 10.0\nng = 5\n'
                    'devices_sha256 = "ab"\nworst_dbc = -31.9\n')
    with pytest.raises(area.AreaError, match="garbled"):
        area.load(path, spec)
    path.write_text("length_um = [\n")
    with pytest.raises(area.AreaError, match="not TOML"):
        area.load(path, spec)
    with pytest.raises(area.AreaError, match="make area"):
        area.load(tmp_path / "none.toml", spec)


def test_the_sizing_takes_the_committed_choice(spec, tmp_path):
    chosen = area.load(area.path_for(spec), spec)
    design = size.Design(spec, TABLES, tmp_path)
    assert (design.quad_length, design.overdrive) == (chosen["length_um"], chosen["overdrive_v"])
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make test sizes it")
    devices = json.loads(BUILT.read_text())["devices"]
    assert devices["quad"] == {"w": chosen["w_um"], "l": chosen["length_um"], "ng": chosen["ng"]}
    assert window.devices_digest(devices) == chosen["devices_sha256"]


def test_the_committed_table_holds_every_candidate_and_the_choice_follows_its_rule(spec):
    table = json.loads(area.path_for(spec).with_suffix(".json").read_text())
    assert set(table["candidates"]) == {area.name_of(*candidate) for candidate in area.CANDIDATES}
    assert table["chosen"] == area.choose(table["candidates"], table["bound_dbc"], table["bias_floor_v"])
    assert table["candidates"][table["chosen"]]["worst_dbc"] <= table["bound_dbc"]
