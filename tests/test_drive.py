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
              "weakest": "ss_hot_low", "levels": {-30.0: level(-30.0), -25.0: level(-25.0)}}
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
