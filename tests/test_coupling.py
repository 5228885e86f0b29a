import json
from pathlib import Path

import pytest

from aalsize import corners, spec as specification
from aalsize.mixer import benches, coupling, sizes as record, window
from test_sizing import BUILT, OWN

ROOT = Path(__file__).resolve().parent.parent
UNBALANCED = ROOT / "tests" / "cases" / "shmixer_extracted_unbalanced.spice"
BOUND = 1.5e-15


def netlist(path, *capacitors):
    """A netlist of both cells holding the given capacitors, (name, node, node, farads), and one load on each LO net."""
    lines = [".subckt shmixer_core vdd vss e_p"]
    lines += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in capacitors]
    for pair in coupling.PAIRS:
        for phase in pair:
            for kind in coupling.KINDS:
                lines.append(f"Cload_{kind}_{phase} {coupling.aggressor(phase, kind)} vss 10f")
    lines += [".ends shmixer_core", ".subckt shmixer vdd vss", ".ends shmixer", ""]
    path.write_text("\n".join(lines))
    return path


def bounds(value=BOUND):
    return {(victim, first, kind): value for victim in (*coupling.VICTIMS, coupling.LOAD)
            for first, _ in coupling.PAIRS for kind in coupling.KINDS}


def judged(path, value=BOUND):
    return {row[:3]: row for row in coupling.judge(coupling.differences(*coupling.read(path)), bounds(value))}


def test_difference_at_the_bound_passes_and_just_past_it_fails(tmp_path):
    at = netlist(tmp_path / "at.spice", ("C1", "e_p__1", "g_lo_0__a", BOUND), ("C2", "e_p__2", "g_lo_0__b", 0.5e-15),
                 ("C3", "e_p", "g_lo_180", 0.5e-15))
    assert judged(at)[("e_p", "lo_0", "gate")][5]
    past = netlist(tmp_path / "past.spice", ("C1", "e_p__1", "g_lo_0__a", BOUND * 1.001), ("C2", "e_p", "g_lo_180", 0.0))
    row = judged(past)[("e_p", "lo_0", "gate")]
    assert row[3] == pytest.approx(BOUND * 1.001) and not row[5]


@pytest.mark.parametrize("first, second", [(2e-15, 0.2e-15), (0.2e-15, 2e-15)])
def test_unequal_couplings_fail_in_either_order(tmp_path, first, second):
    path = netlist(tmp_path / "unequal.spice", ("C1", "rf_p", "lo_90", first), ("C2", "rf_p", "lo_270", second))
    row = judged(path, 1e-15)[("rf_p", "lo_90", "input")]
    assert row[3] == pytest.approx(first - second) and not row[5]


def test_unequal_loads_fail_in_either_order(tmp_path):
    for heavier in ("g_lo_90", "g_lo_270"):
        path = netlist(tmp_path / f"{heavier}.spice", ("C1", heavier, "vss", 2e-15))
        row = judged(path, 1e-15)[("load", "lo_90", "gate")]
        assert abs(row[3]) == pytest.approx(2e-15) and not row[5]


def test_unbalanced_first_layout_fails_on_both_tank_nets():
    # the couplings of finding 25's layout, with the committed bounds
    spec = specification.load()
    found, _ = coupling.load(coupling.path_for(spec), spec)
    rows = coupling.judge(coupling.differences(*coupling.read(UNBALANCED)), found)
    assert {(row[0], row[1], row[2]) for row in rows if not row[5]} == {("e_p", "lo_0", "gate"), ("e_n", "lo_90", "gate")}


def test_built_extraction_passes(capsys):
    if not OWN.is_file():
        pytest.fail("build the own extraction first (make extract)")
    assert coupling.main([str(OWN)]) == 0
    assert "passed" in capsys.readouterr().out


def test_bounds_of_other_sizes_fail(tmp_path, capsys):
    spec = specification.load()
    committed = coupling.path_for(spec)
    assert coupling.main([str(OWN), "--sizes", str(BUILT)]) == 0
    _, found = coupling.load(committed, spec)
    stale = tmp_path / "bounds.toml"
    stale.write_text(committed.read_text().replace(found["devices_sha256"], "0" * 64))
    capsys.readouterr()
    assert coupling.main([str(OWN), "--bounds", str(stale), "--sizes", str(BUILT)]) == 2
    assert "probed on sizes with the digest 000000000000" in capsys.readouterr().out


@pytest.mark.parametrize("text, words", [
    (None, "make extract"),
    (".subckt shmixer_core vss\nC1 e_p g_lo_0 1f\n.ends shmixer_core\n", "no whole .subckt shmixer"),
    (".subckt shmixer_core vss\nC1 e_p g_lo_0 one\n.ends shmixer_core\n.subckt shmixer vss\n.ends shmixer\n", "can't read"),
    (".subckt shmixer_core vss\nC1 e_p g_lo_0 -1e-15\n.ends shmixer_core\n.subckt shmixer vss\n.ends shmixer\n", "has the value"),
    (".subckt shmixer_core vss\nC1 e_p g_lo_0 1e-15\n.ends shmixer_core\n.subckt shmixer vss\n.ends shmixer\n", "no capacitance on"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, text, words):
    path = tmp_path / "extracted.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(coupling.CouplingError, match=words):
        coupling.read(path)
    assert coupling.main([str(path)]) == 2
    assert "FAIL extraction check" in capsys.readouterr().out


def test_missing_bound_fails(tmp_path):
    path = netlist(tmp_path / "net.spice")
    partial = bounds()
    del partial[("if_n", "lo_90", "input")]
    with pytest.raises(coupling.CouplingError, match="no bound for if_n"):
        coupling.judge(coupling.differences(*coupling.read(path)), partial)


def test_load_refuses_a_missing_garbled_or_partial_file(tmp_path):
    spec = specification.load()
    committed = coupling.path_for(spec).read_text()
    path = tmp_path / "bounds.toml"
    with pytest.raises(coupling.CouplingError, match="make coupling"):
        coupling.load(path, spec)
    path.write_text("[bound_ff\n")
    with pytest.raises(coupling.CouplingError, match="not TOML"):
        coupling.load(path, spec)
    path.write_text(committed.replace("input_lo_90 = 1.372", "input_lo_90 = -1.372", 1))
    with pytest.raises(coupling.CouplingError, match="not a capacitance above zero"):
        coupling.load(path, spec)
    path.write_text(committed.replace("[bound_ff.if_n]", "[bound_ff.other]"))
    with pytest.raises(coupling.CouplingError, match="has no bound"):
        coupling.load(path, spec)


def test_bound_against_a_hand_calculation():
    # 2 fF gave -42.74 dBc against -45.71 dBc at 0.5 degree: 2 fF times 10^(-2.97/20) is 1.421 fF
    assert coupling.bound(-45.71, -42.74) == pytest.approx(1.421e-15, rel=1e-3)


def test_committed_bounds_belong_to_the_built_sizes():
    spec = specification.load()
    _, found = coupling.load(coupling.path_for(spec), spec)
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make test sizes it")
    assert found["devices_sha256"] == window.devices_digest(record.read(BUILT, spec))


def test_one_probe_again_against_the_committed_figure(tmp_path):
    # a second simulation of the e_p probe from the gate of lo_0, and of the 0.5 degree reference
    spec = specification.load()
    _, found = coupling.load(coupling.path_for(spec), spec)
    built = json.loads(BUILT.read_text())
    tt = corners.ci(spec)[0]
    netlists = benches.prepare(tmp_path / "netlist", BUILT, spec)
    bias = built["report"]["bias"]["tt"]
    _, probed = coupling._probe(("e_p", spec, tt, bias, tmp_path / "probe", netlists, "g_lo_0", "e_p", 0.0))
    _, half = coupling._probe(("half", spec, tt, bias, tmp_path / "half", netlists, None, None, coupling.HALF_DEGREE))
    assert probed == pytest.approx(found["probed_dbc"]["e_p"]["gate_lo_0"], abs=0.2)
    assert half == pytest.approx(found["half_degree_dbc"], abs=0.2)
