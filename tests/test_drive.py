import math

import pytest

from aalsize.mixer import drive


def test_one_db_of_power_scales_the_emf_by_its_square_root():
    assert drive.scale(-1.0) == pytest.approx(0.891251, rel=1e-6)
    assert drive.scale(1.0) ** 2 == pytest.approx(10 ** 0.1)
    # half the power is 3.01 dB below
    assert drive.scale(-10 * math.log10(2)) == pytest.approx(1 / math.sqrt(2))


def held(first, second):
    return {"processes": {"ss": {"corners": {
        "ss_hot_low": {"cg_db": first, "bias": {"vb_lo": 0.3}},
        "ss_cold_low": {"cg_db": second, "bias": {"vb_lo": 0.31}}}}}}


@pytest.mark.parametrize("first, second, name", [(4.5, 6.0, "ss_hot_low"), (6.0, 4.5, "ss_cold_low")])
def test_the_weakest_extreme_is_the_least_gain_in_either_order(first, second, name):
    found, bias = drive.weakest(held(first, second))
    assert found == name and bias["vb_lo"] == (0.3 if name == "ss_hot_low" else 0.31)


def test_without_held_runs_or_with_a_garbled_gain_there_is_no_weakest_extreme():
    with pytest.raises(drive.DriveError, match="no held-code runs"):
        drive.weakest({"processes": {}})
    with pytest.raises(drive.goals.SizingError, match="has no figure cg_db"):
        drive.weakest(held(float("nan"), 5.0))


@pytest.mark.parametrize("gain, words", [(3.0, "which keeps the aim"), (2.999, "which misses the aim")])
def test_the_page_says_whether_the_gain_is_kept_just_at_and_past_the_aim(gain, words):
    figures = {"cg_db": 7.0, "ratio_2deg_dbc": -33.0, "iip3_dbm": -4.0}
    result = {"corners": {"tt": dict.fromkeys(drive.STEPS_DB, figures),
                          "ss_hot_low": {**dict.fromkeys(drive.STEPS_DB, figures), -1.0: {**figures, "cg_db": gain}}},
              "biases": {"tt": 0.12, "ss_hot_low": 0.17}, "imbalance": {0.2: -31.0, 0.5: -25.0},
              "weakest": "ss_hot_low", "levels": {-30.0: level(-30.0), -25.0: level(-25.0)},
              "balance": {"limit_dbc": -30.0, "samples": {2.0: (29, -31.2), -2.0: (25, -31.0)},
                          "searches": {(2.0, "lo_180", "weak"): search(0.21), (-2.0, "lo_90", "strong"): search(0.12)}}}
    page = drive.summary(result, {"identity": {"path": "specs/shmixer.toml"}})
    assert words in page and page.startswith("<!-- written by aalsize lo-drive")
    assert "| ss_hot_low | 0.1700 | -1 |" in page


def level(power, fundamental=1.0, product=3.0, intercept=-40.0):
    """Output levels that rise by the given slopes from -30 dBm."""
    return {"fundamental_dbv": intercept + fundamental * (power + 30), "product_dbv": 3 * intercept + product * (power + 30),
            "iip3_dbm": -4.0}


@pytest.mark.parametrize("order", [(-30.0, -25.0, -20.0), (-20.0, -30.0, -25.0)])
def test_slopes_of_a_known_cubic_in_any_order(order):
    found = drive.slopes({power: level(power) for power in order})
    assert [(step["from_dbm"], step["to_dbm"]) for step in found] == [(-30.0, -25.0), (-25.0, -20.0)]
    assert all(step["fundamental"] == pytest.approx(1.0) and step["product"] == pytest.approx(3.0) for step in found)


def test_a_slope_needs_two_levels():
    with pytest.raises(drive.DriveError):
        drive.slopes({-25.0: level(-25.0)})


def search(imbalance):
    return {"imbalance_db": imbalance, "ratio_dbc": -30.1, "beyond_db": imbalance + 0.004, "beyond_dbc": -29.9}


def test_the_page_states_the_least_balance_with_the_search_that_binds():
    figures = {"cg_db": 7.0, "ratio_2deg_dbc": -33.0, "iip3_dbm": -4.0}
    result = {"corners": {"tt": dict.fromkeys(drive.STEPS_DB, figures)}, "biases": {"tt": 0.12},
              "imbalance": {0.2: -31.0}, "weakest": "tt", "levels": {-30.0: level(-30.0), -25.0: level(-25.0)},
              "balance": {"limit_dbc": -30.0, "samples": {2.0: (29, -31.2), -2.0: (25, -31.0)},
                          "searches": {(2.0, "lo_180", "weak"): search(0.21), (-2.0, "lo_90", "strong"): search(0.12)}}}
    page = drive.summary(result, {"identity": {"path": "specs/shmixer.toml"}})
    assert "needs is 0.120 dB" in page and "with lo_90 strong at -2 degrees on the sample of seed 25" in page
    assert "| -2 | 25 | -31.00 |" in page and "| +2 | lo_180 | weak | 0.210 | -30.10 | 0.214 | -29.90 |" in page


def line(slope, offset=-31.0):
    """A fake LO ratio that rises by slope dBc per dB of imbalance, with the imbalances it was asked for."""
    asked = []

    def measure(imbalance):
        asked.append(imbalance)
        return offset + slope * imbalance
    return measure, asked


def test_the_bisection_closes_on_the_crossing_in_its_fixed_steps():
    measure, asked = line(10.0)
    found = drive.largest_balanced(measure, -30.0, -31.0, ceiling=2.0, steps=9)
    assert len(asked) == 10 and asked[0] == 2.0
    assert found["imbalance_db"] <= 0.1 < found["beyond_db"]
    assert found["beyond_db"] - found["imbalance_db"] == pytest.approx(2.0 / 2 ** 9)
    assert found["ratio_dbc"] <= -30.0 < found["beyond_dbc"]


def test_a_ratio_exactly_at_the_limit_meets_it_and_one_just_past_misses():
    # a crossing on a step of the bisection, 0.5 dB
    measure, _ = line(2.0)
    found = drive.largest_balanced(measure, -30.0, -31.0, ceiling=2.0, steps=9)
    assert found["imbalance_db"] == 0.5 and found["ratio_dbc"] == -30.0
    measure, _ = line(2.0, offset=-31.0 + 1e-9)
    found = drive.largest_balanced(measure, -30.0, -31.0 + 1e-9, ceiling=2.0, steps=9)
    assert found["imbalance_db"] < 0.5 and found["beyond_db"] == 0.5
    with pytest.raises(drive.DriveError, match="with no imbalance, past the limit"):
        drive.largest_balanced(measure, -30.0, -30.0 + 1e-9)
    # a search whose ceiling still meets the limit has no end
    measure, _ = line(0.5)
    with pytest.raises(drive.DriveError, match="still within the limit"):
        drive.largest_balanced(measure, -30.0, -31.0, ceiling=2.0)


def test_a_ratio_that_first_falls_is_followed_to_its_far_crossing():
    # the imbalance first cancels the sample's own term, which the strong side of a phase can do
    found = drive.largest_balanced(lambda imbalance: -38.0 + 20 * abs(imbalance - 0.3), -30.0, -32.0,
                                   ceiling=2.0, steps=9)
    assert found["imbalance_db"] <= 0.7 < found["beyond_db"]


@pytest.mark.parametrize("value", [float("nan"), None, "-31.0", True])
def test_a_garbled_ratio_stops_the_search(value):
    with pytest.raises(drive.DriveError, match="not a finite number"):
        drive.largest_balanced(lambda imbalance: -20.0 if imbalance > 1.5 else value, -30.0, -31.0)
    with pytest.raises(drive.DriveError, match="not a finite number"):
        drive.largest_balanced(lambda imbalance: -20.0, -30.0, value)


@pytest.mark.parametrize("first, second, key", [(0.21, 0.12, (-2.0, "lo_90", "strong")),
                                                (0.12, 0.21, (2.0, "lo_180", "weak"))])
def test_the_binding_search_is_the_least_imbalance_in_either_order(first, second, key):
    searches = {(2.0, "lo_180", "weak"): search(first), (-2.0, "lo_90", "strong"): search(second)}
    assert drive.binding(searches) == (key, searches[key])


def test_a_missing_or_garbled_search_has_no_binding_figure():
    with pytest.raises(drive.goals.SizingError):
        drive.binding({})
    with pytest.raises(drive.goals.SizingError, match="has no figure imbalance_db"):
        drive.binding({(2.0, "lo_180", "weak"): search(0.2), (-2.0, "lo_0", "weak"): {"ratio_dbc": -30.1}})
    with pytest.raises(drive.goals.SizingError, match="has no figure imbalance_db"):
        drive.binding({(2.0, "lo_180", "weak"): search(float("nan"))})


def samples(*ratios):
    return {"vb_lo": 0.212, "samples": {str(seed): {"ratio_+2": plus, "ratio_-2": minus, "ratio_+0": -40.0}
                                        for seed, (plus, minus) in enumerate(ratios, 1)}}


@pytest.mark.parametrize("ratios, worst", [(((-31.0, -33.0), (-32.0, -31.5)), {2.0: (1, -31.0), -2.0: (2, -31.5)}),
                                           (((-32.0, -31.5), (-31.0, -33.0)), {2.0: (2, -31.0), -2.0: (1, -31.5)})])
def test_the_worst_sample_of_each_sign_in_either_order(ratios, worst):
    assert drive.worst_samples(samples(*ratios)) == worst


def test_missing_or_garbled_samples_stop_the_search():
    with pytest.raises(drive.DriveError, match="no mismatch samples"):
        drive.worst_samples(None)
    with pytest.raises(drive.DriveError, match="no mismatch samples: the committed study"):
        drive.worst_samples({"error": "the committed study is stale"})
    with pytest.raises(drive.DriveError, match="hold no samples"):
        drive.worst_samples({"samples": {}})
    record = samples((-31.0, -33.0), (-32.0, -31.5))
    del record["samples"]["2"]["ratio_-2"]
    with pytest.raises(drive.goals.SizingError, match="has no figure ratio_-2"):
        drive.worst_samples(record)
    record = samples((-31.0, -33.0))
    record["samples"]["seven"] = record["samples"].pop("1")
    with pytest.raises(drive.DriveError, match="not named by its seed"):
        drive.worst_samples(record)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_level_of_a_two_tone_run_is_the_smaller_fundamental_and_the_larger_product(order):
    found = {"fundamental_v": [(0.1, 0.2)[index] for index in order],
             "product_v": [(1e-3, 2e-3)[index] for index in order], "iip3_dbm": -4.0}
    levels = drive._level(found)
    assert levels["fundamental_dbv"] == pytest.approx(-20.0)
    assert levels["product_dbv"] == pytest.approx(20 * math.log10(2e-3))
