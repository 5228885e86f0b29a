"""Finding 24 of the design review: a mismatch sample is fixed by '.option seed' in the deck, and by nothing
in the control section. Each run is the pair bench of aalsize.mismatch, one op deck of two equal devices."""
import os
from pathlib import Path

import pytest

from aalsize import corners, mismatch
from aalsize.corners import PROCESSES

SEED = 7


def setseed_deck(seed):
    """The pair bench with 'setseed N' in the control section in place of '.option seed=N' in the deck."""
    deck = mismatch.pair_deck("tt", seed)
    option = mismatch.seed_option(seed) + "\n"
    assert deck.count(option) == 1 and deck.count("set num_threads=1\n") == 1
    return deck.replace(option, "").replace("set num_threads=1\n", f"set num_threads=1\nsetseed {seed}\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return {
        "first": mismatch.pair("tt", SEED, folder / "first"),
        "again": mismatch.pair("tt", SEED, folder / "again"),
        "other": mismatch.pair("tt", SEED + 1, folder / "other"),
    }


@pytest.fixture(scope="module")
def setseed_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("setseed")
    return [mismatch.currents(setseed_deck(SEED), folder / name) for name in ("first", "again")]


def test_the_deck_seeds_itself_and_loads_the_mismatch_library():
    deck = mismatch.pair_deck("ss", 12)
    lines = deck.splitlines()
    assert lines[0].startswith("*") and "written by aalsize" in lines[0]
    assert lines.count(".option seed=12") == 1 and lines.count(".lib cornerMOSlv.lib mos_ss_mismatch") == 1
    assert not any(line.startswith("setseed") for line in lines)


def test_every_process_has_its_mismatch_section_in_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [line.split()[1] for line in (kit / "cornerMOSlv.lib").read_text().splitlines()
                if line.upper().startswith(".LIB ")]
    for process in PROCESSES:
        assert mismatch.library(process).split()[-1] in sections


def test_the_two_devices_of_one_run_differ(runs):
    for step, _ in mismatch.STEPS:
        assert runs["first"][step]["m1"] != runs["first"][step]["m2"]


def test_alterparam_moves_the_bias(runs):
    assert runs["first"]["moved"]["m1"] > 1.5 * runs["first"]["before"]["m1"]


def test_the_sample_holds_across_alterparam_and_reset(runs):
    assert runs["first"]["after"] == runs["first"]["before"]


@pytest.mark.parametrize("process", [process for process in PROCESSES if process != "tt"])
def test_the_sample_holds_across_alterparam_and_reset_at_each_process(tmp_path, process):
    found = mismatch.pair(process, SEED, tmp_path)
    assert found["after"] == found["before"]
    assert found["before"]["m1"] != found["before"]["m2"]


def test_the_same_seed_draws_the_same_sample(runs):
    assert runs["again"] == runs["first"]


def test_another_seed_draws_another_sample(runs):
    for device in mismatch.DEVICES:
        assert runs["other"]["before"][device] != runs["first"]["before"][device]


def test_setseed_in_the_control_section_does_not_fix_the_first_draw(setseed_runs):
    # the first draw comes before setseed takes effect, so it changes from run to run
    first, again = (run["before"] for run in setseed_runs)
    assert first["m1"] != again["m1"] and first["m2"] != again["m2"]


def test_setseed_takes_effect_at_the_first_reset_only(runs, setseed_runs):
    (first, again), seeded = setseed_runs, runs["first"]
    # the first reset draws the sample of '.option seed' ...
    assert first["moved"] == again["moved"] == seeded["moved"]
    # ... and the second draws another one, the same in each run but not the one before the handover
    assert first["after"] == again["after"]
    assert first["after"] != seeded["after"]
    assert first["after"] != first["before"]


@pytest.mark.parametrize("seed", [0, -1, 1.5, "7", True, None, 2**31])
def test_a_seed_that_is_not_a_whole_number_from_1_is_refused(seed):
    with pytest.raises(mismatch.MismatchError, match="seed"):
        mismatch.seed_option(seed)


@pytest.mark.parametrize("process", ["xx", "TT", "tt_mismatch", None])
def test_a_process_outside_the_kit_corners_is_refused(process):
    with pytest.raises(mismatch.MismatchError, match="process"):
        mismatch.library(process)
    with pytest.raises(mismatch.MismatchError, match="process"):
        mismatch.pair_deck(process, SEED)


def test_the_largest_seed_is_taken():
    assert mismatch.seed_option(2**31 - 1) == ".option seed=2147483647"


def test_a_run_whose_log_lacks_a_current_fails(tmp_path):
    deck = mismatch.pair_deck("tt", SEED)
    assert deck.count("print ids_m2_after\n") == 1
    with pytest.raises(mismatch.MismatchError, match="ids_m2_after is missing"):
        mismatch.currents(deck.replace("print ids_m2_after\n", ""), tmp_path)


def test_libraries_of_a_seeded_deck_name_every_mismatch_section():
    corner = corners.Corner("ss_hot_low", "ss", 1.08, 125.0, "wcs", "wcs")
    assert mismatch.libraries(corner) == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                                          ".lib cornerCAP.lib cap_wcs"]
    assert mismatch.libraries(corner, 3) == [".lib cornerMOSlv.lib mos_ss_mismatch",
                                             ".lib cornerRES.lib res_wcs_mismatch",
                                             ".lib cornerCAP.lib cap_wcs_mismatch", ".option seed=3"]
    assert mismatch.libraries(corner, 3, passives=False)[1:] == [".lib cornerRES.lib res_wcs",
                                                                 ".lib cornerCAP.lib cap_wcs", ".option seed=3"]


def test_every_passive_mismatch_section_is_in_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for passive in corners.PASSIVES:
        corner = corners.Corner("x", "tt", 1.2, 27.0, passive, passive)
        for line in mismatch.libraries(corner, 1)[1:3]:
            _, name, section = line.split()
            assert section in [row.split()[1] for row in (kit / name).read_text().splitlines()
                               if row.upper().startswith(".LIB ")]


def test_spread_of_the_samples_against_a_hand_count():
    found = mismatch.spread({1: -35.0, 2: -29.5, 3: -31.0, 4: -33.5}, limit=-30.0, target=-33.0)
    assert (found["worst"], found["seed"]) == (-29.5, 2)
    assert found["mean"] == pytest.approx(-32.25) and found["sigma"] == pytest.approx(2.1360009)
    assert (found["beyond_limit"], found["beyond_target"], found["count"]) == (1, 2, 4)


@pytest.mark.parametrize("values, seed", [({1: -31.0, 2: -30.0}, 2), ({1: -30.0, 2: -31.0}, 1)])
def test_spread_picks_the_greatest_in_either_order(values, seed):
    assert mismatch.spread(values, -30.0, -33.0)["seed"] == seed


@pytest.mark.parametrize("values, seed", [({1: -6.0, 2: -5.0}, 1), ({1: -5.0, 2: -6.0}, 2)])
def test_spread_of_a_minimum_row_picks_the_least_in_either_order(values, seed):
    found = mismatch.spread(values, limit=-5.5, target=-4.0, greatest=False)
    assert found["seed"] == seed and found["beyond_limit"] == 1 and found["beyond_target"] == 2


def test_spread_counts_a_sample_just_past_the_limit_and_not_one_on_it():
    found = mismatch.spread({1: -30.0, 2: -29.99, 3: -33.0}, limit=-30.0, target=-33.0)
    assert (found["beyond_limit"], found["beyond_target"]) == (1, 2)


@pytest.mark.parametrize("values", [{}, None, {1: float("nan")}, {1: -31.0, 2: None}, {1: "low"}, {1: True}])
def test_spread_refuses_missing_or_garbled_samples(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(values, -30.0, -33.0)
