import json
from concurrent.futures import Future
from pathlib import Path

import pytest

from aalsize import corners, spec as specification
from aalsize.mixer import benches, postlayout
from test_sizing import BUILT

ROOT = Path(__file__).resolve().parent.parent
REDUCED = ROOT / "build" / "own" / "shmixer_reduced.spice"
# the LO ratio on the extracted netlist at tt (issue "Balanced LO routing after extraction"): at most -44 dBc with
# no phase error, about 0.5 degree of equivalent error, and within 1 dB of the schematic with lo_180 at 2 degrees
NO_ERROR_DBC = -44.0
SCHEMATIC_DB = 1.0


def figures(**reduced):
    full = {"cg_db": 7.0, "ratio_2deg_dbc": -33.5, "idd_ma": 1.80, "peak_hz": 2.36e9}
    return {"full": full, "reduced": {**full, **reduced}}


def verdicts(found):
    return {row[0]: row[5] for row in postlayout.compare(found)}


@pytest.mark.parametrize("figure, inside, outside", [
    ("cg_db", 7.0 + 0.2, 7.0 + 0.201), ("cg_db", 7.0 - 0.2, 7.0 - 0.201),
    ("ratio_2deg_dbc", -33.5 + 0.5, -33.5 + 0.501), ("ratio_2deg_dbc", -33.5 - 0.5, -33.5 - 0.501),
    ("idd_ma", 1.80 * 1.0099, 1.80 * 1.0101), ("idd_ma", 1.80 * 0.9901, 1.80 * 0.9899),
    ("peak_hz", 2.36e9 * 1.0099, 2.36e9 * 1.0101), ("peak_hz", 2.36e9 * 0.9901, 2.36e9 * 0.9899),
])
def test_each_band_holds_inside_and_fails_just_past_it_on_either_side(figure, inside, outside):
    assert all(verdicts(figures(**{figure: inside})).values())
    found = verdicts(figures(**{figure: outside}))
    assert not found[figure] and all(passed for name, passed in found.items() if name != figure)


def test_relative_error_is_taken_against_the_full_netlist():
    row = next(row for row in postlayout.compare(figures(idd_ma=1.818)) if row[0] == "idd_ma")
    assert row[3] == pytest.approx(0.01)


@pytest.mark.parametrize("value", [float("nan"), None, "low", True])
def test_garbled_figure_fails(value):
    with pytest.raises(postlayout.PostLayoutError, match="not a number"):
        postlayout.compare(figures(cg_db=value))


def test_missing_figure_fails():
    found = figures()
    del found["full"]["peak_hz"]
    with pytest.raises(postlayout.PostLayoutError, match="full netlist has no figure peak_hz"):
        postlayout.compare(found)


def test_zero_full_figure_fails_a_relative_band():
    found = figures()
    found["full"]["idd_ma"] = 0.0
    with pytest.raises(postlayout.PostLayoutError, match="is zero"):
        postlayout.compare(found)


def test_cost_against_a_hand_calculation():
    # 15 s over a transient of 120 ns is 125 s per simulated microsecond
    assert postlayout.cost(15.0, 120e-9) == pytest.approx(125.0)
    for seconds, simulated in ((0.0, 120e-9), (15.0, 0.0), (-1.0, 1e-9)):
        with pytest.raises(postlayout.PostLayoutError, match="no cost"):
            postlayout.cost(seconds, simulated)


class InProcess:
    """A stand-in for the process pool that runs each job in turn."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, job):
        future = Future()
        future.set_result(function(job))
        return future


def test_cost_of_a_ratio_run_spans_its_settling_and_window(tmp_path, monkeypatch):
    seconds = {"schematic": 6.0, "full": 36.0, "reduced": 12.0}

    def run(job):
        view, bench, *_, error = job
        figures = {"conv": {"cg_db": 7.0, "idd_ma": 1.8}, "ac": {"peak_hz": 2.36e9}}.get(bench, -33.5)
        return (view, bench, error), figures, seconds[view]

    monkeypatch.setattr(postlayout, "_views", lambda *args: (None, None))
    monkeypatch.setattr(postlayout, "_netlists", lambda *args: None)
    monkeypatch.setattr(postlayout, "_run", run)
    monkeypatch.setattr(postlayout, "ProcessPoolExecutor", InProcess)
    found = postlayout.measure(specification.load(), None, None, None, tmp_path)
    # the LO-ratio transient settles for 100 ns before its window of 20 ns, so 12 s is 100 s per simulated us
    assert {view: found[view]["seconds_per_us"] for view in postlayout.VIEWS} == pytest.approx(
        {"schematic": 50.0, "full": 300.0, "reduced": 100.0})


def test_extracted_lo_ratio_at_tt(tmp_path):
    if not REDUCED.is_file():
        pytest.fail("build the reduced extraction first (make extract)")
    spec = specification.load()
    tt = corners.ci(spec)[0]
    bias = json.loads(BUILT.read_text())["report"]["bias"]["tt"]
    extracted = benches.extracted(tmp_path / "extracted", REDUCED)
    schematic = benches.prepare(tmp_path / "netlist", BUILT, spec)
    balanced = benches.ratio(spec, tt, bias, tmp_path / "extracted_0", extracted, 0.0)
    assert balanced <= NO_ERROR_DBC
    skewed = benches.ratio(spec, tt, bias, tmp_path / "extracted_2", extracted, 2.0)
    assert skewed == pytest.approx(benches.ratio(spec, tt, bias, tmp_path / "schematic_2", schematic, 2.0), abs=SCHEMATIC_DB)
