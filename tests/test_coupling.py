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
    return {(victim, first, kind): value for victim in (*coupling.VICTIMS, coupling.LOAD, coupling.IF_PORT)
            for first, _ in coupling.PAIRS for kind in coupling.KINDS}


def judged(path, value=BOUND):
    return {row[:3]: row for row in coupling.judge(coupling.differences(*coupling.read(path)), bounds(value))}


def test_difference_at_the_bound_passes_and_just_past_it_fails(tmp_path):
    at = netlist(tmp_path / "at.spice", ("C1", "e_p__1", "g_lo_0__a", BOUND), ("C2", "e_p__2", "g_lo_0__b", 0.5e-15),
                 ("C3", "e_p", "g_lo_180", 0.5e-15))
    assert judged(at)[("e_p", "lo_0", "gate")][5]
    past = netlist(tmp_path / "past.spice", ("C1", "e_p__1", "g_lo_0__a", BOUND * 1.001), ("C2", "e_p", "g_lo_180", 0.0))
    row = judged(past)[("e_p", "lo_0", "gate")]
    assert row[3] == pytest.approx(BOUND * 1.001, rel=1e-6, abs=0) and not row[5]


@pytest.mark.parametrize("first, second", [(2e-15, 0.2e-15), (0.2e-15, 2e-15)])
def test_unequal_couplings_fail_in_either_order(tmp_path, first, second):
    path = netlist(tmp_path / "unequal.spice", ("C1", "rf_p", "lo_90", first), ("C2", "rf_p", "lo_270", second))
    row = judged(path, 1e-15)[("rf_p", "lo_90", "input")]
    assert row[3] == pytest.approx(first - second, rel=1e-6, abs=0) and not row[5]


def test_unequal_loads_fail_in_either_order(tmp_path):
    for heavier in ("g_lo_90", "g_lo_270"):
        path = netlist(tmp_path / f"{heavier}.spice", ("C1", heavier, "vss", 2e-15))
        row = judged(path, 1e-15)[("load", "lo_90", "gate")]
        assert abs(row[3]) == pytest.approx(2e-15, rel=1e-6, abs=0) and not row[5]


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
    assert coupling.bound(-45.71, -42.74) == pytest.approx(1.421e-15, rel=1e-3, abs=0)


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


@pytest.mark.parametrize("value", ["0.0", "nan"])
def test_load_refuses_a_zero_or_nan_bound(tmp_path, value):
    committed = coupling.path_for(specification.load()).read_text()
    path = tmp_path / "bounds.toml"
    path.write_text(committed.replace("input_lo_90 = 1.372", f"input_lo_90 = {value}", 1))
    with pytest.raises(coupling.CouplingError, match="not a capacitance above zero"):
        coupling.load(path, specification.load())


def test_load_refuses_bounds_without_the_if_residue_probes(tmp_path):
    committed = coupling.path_for(specification.load()).read_text()
    path = tmp_path / "bounds.toml"
    path.write_text(committed.split("[residue_target_dbc]")[0])
    with pytest.raises(coupling.CouplingError, match="make coupling probes the IF nodes"):
        coupling.load(path, specification.load())
    path.write_text(committed.replace("gate_lo_0_flo_if_dbc = ", "gate_lo_0_flo_if_dbc = 'x' #", 1))
    with pytest.raises(coupling.CouplingError, match="not a number"):
        coupling.load(path, specification.load())


TARGETS = {"flo_if_dbc": -33.0, "f2lo_if_dbc": -33.0}
PLAIN = {"flo_if_dbc": -145.0, "f2lo_if_dbc": -149.0}


def test_residue_bounds_against_a_hand_calculation():
    # 2 fF gave -40 and -60 dBc: 2 fF times 10^(7/20) is 4.477 fF and 2 fF times 10^(27/20) is 44.77 fF
    found = coupling.residue_bounds(PLAIN, {"flo_if_dbc": -40.0, "f2lo_if_dbc": -60.0}, TARGETS)
    assert found["flo_if_dbc"] == pytest.approx(4.477e-15, rel=1e-3, abs=0)
    assert found["f2lo_if_dbc"] == pytest.approx(44.77e-15, rel=1e-3, abs=0)


def test_schematic_residue_at_its_floor_is_refused_and_just_below_it_passes():
    probed = {"flo_if_dbc": -40.0, "f2lo_if_dbc": -60.0}
    at = {**PLAIN, "f2lo_if_dbc": TARGETS["f2lo_if_dbc"] - coupling.RESIDUE_FLOOR_DB}
    with pytest.raises(coupling.CouplingError, match="f2lo_if_dbc"):
        coupling.residue_bounds(at, probed, TARGETS)
    below = {**PLAIN, "f2lo_if_dbc": TARGETS["f2lo_if_dbc"] - coupling.RESIDUE_FLOOR_DB - 0.01}
    assert coupling.residue_bounds(below, probed, TARGETS)["f2lo_if_dbc"] > 0


def result(ratio_dbc, residue_dbc, targets=TARGETS):
    """A study's result with every ratio probe at ratio_dbc and every IF residue probe at residue_dbc."""
    keys = [(victim, first, kind) for victim in (*coupling.VICTIMS, coupling.LOAD)
            for first, _ in coupling.PAIRS for kind in coupling.KINDS]
    return {"corner": "tt", "vb_lo": 0.2, "probe_ff": 2.0, "half_dbc": -45.0, "plain_dbc": -139.0,
            "devices_sha256": "0" * 64, "probed_dbc": {key: ratio_dbc for key in keys},
            "residue_targets": dict(targets), "residue_plain": dict(PLAIN),
            "residue_probed": {key: {"flo_if_dbc": residue_dbc, "f2lo_if_dbc": residue_dbc - 20.0}
                               for key in keys if key[0] in coupling.IF_VICTIMS}}


@pytest.mark.parametrize("ratio_dbc, residue_dbc, binding", [(-39.0, -40.0, "ratio"), (-45.0, -27.0, "residue")])
def test_if_bound_is_the_least_of_the_ratio_and_the_residues(tmp_path, ratio_dbc, residue_dbc, binding):
    # ratio: 2 fF times 10^((-45 + 39)/20) is 1.002 fF; residue: 2 fF times 10^((-33 + 27)/20) is 1.002 fF
    spec = specification.load()
    path = coupling.write(result(ratio_dbc, residue_dbc), tmp_path / "bounds.toml", spec)
    found, _ = coupling.load(path, specification.load())
    ratio_bound = 2e-15 * 10 ** ((-45.0 - ratio_dbc) / 20)
    residue_bound = 2e-15 * 10 ** ((-33.0 - residue_dbc) / 20)
    assert found[("if_p", "lo_0", "gate")] == pytest.approx(min(ratio_bound, residue_bound), rel=1e-3, abs=0)
    assert found[("if_p", "lo_0", "gate")] == pytest.approx(1.002e-15, rel=1e-3, abs=0)
    assert (ratio_bound < residue_bound) == (binding == "ratio")
    # the residues do not bound the other victims
    assert found[("e_p", "lo_0", "gate")] == pytest.approx(ratio_bound, rel=1e-3, abs=0)


def test_residue_prediction_against_a_hand_calculation():
    # a probe of 2 fF at -40 dBc: 10 fF is 20 log10(5) = 13.98 dB higher
    found = {"probe_ff": 2.0, "residue_probed_dbc": {"if_p": {"gate_lo_0_flo_if_dbc": -40.0,
                                                              "gate_lo_0_f2lo_if_dbc": -60.0}}}
    predicted = coupling.residue_at(found, "if_p", "lo_0", "gate", -10e-15)
    assert predicted["flo_if_dbc"] == pytest.approx(-26.02, abs=0.01)
    assert predicted["f2lo_if_dbc"] == pytest.approx(-46.02, abs=0.01)


def extracted_with(tmp_path, net, victim, farads):
    """A copy of the own extraction with one capacitor added between a node of each net."""
    if not OWN.is_file():
        pytest.fail("build the own extraction first (make extract)")
    text = OWN.read_text()
    nodes = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            for node in words[1:3]:
                nodes.setdefault(coupling.net_of(node), node)
    added = f"Ccase {nodes[net]} {nodes[victim]} {farads:.6g}\n.ends shmixer_core"
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(".ends shmixer_core", added, 1))
    return path


@pytest.mark.parametrize("net, victim, farads, phase", [
    ("g_lo_270", "if_p", 3e-15, "lo_90"), ("g_lo_0", "if_p", 10e-15, "lo_0"), ("g_lo_0", "e_p", 1e-15, "lo_0")])
def test_added_coupling_fails_where_the_probe_puts_the_residue_above_its_target(tmp_path, capsys, net, victim,
                                                                                 farads, phase):
    spec = specification.load()
    bounds, found = coupling.load(coupling.path_for(spec), spec)
    path = extracted_with(tmp_path, net, victim, farads)
    rows = {row[:3]: row for row in coupling.judge(coupling.differences(*coupling.read(path)), bounds)}
    _, _, _, difference, bound, passed = rows[(victim, phase, "gate")]
    above = False
    if victim in coupling.IF_VICTIMS:
        predicted = coupling.residue_at(found, victim, phase, "gate", difference)
        print(f"{farads * 1e15:g} fF from {net} to {victim}: " + ", ".join(
            f"{residue} {value:.2f} dBc" for residue, value in predicted.items()))
        above = any(predicted[residue] > found["residue_target_dbc"][residue] for residue in coupling.RESIDUES)
    # the victim's own row fails on the residue, whatever the load's bound adds
    assert passed == (not above and abs(difference) <= bound)
    expected = 1 if above or abs(difference) > bound else 0
    if victim == "e_p":
        assert expected == 0
    assert coupling.main([str(path)]) == expected


@pytest.mark.parametrize("to_if_n, fails", [("g_lo_180", True), ("g_lo_0", False)])
def test_if_nodes_favouring_opposite_phases_add_at_the_port(tmp_path, to_if_n, fails):
    # 3 fF from g_lo_0 to if_p and 3 fF to if_n: from g_lo_180 the port sees 6 fF, from g_lo_0 nothing
    path = netlist(tmp_path / "port.spice", ("C1", "if_p", "g_lo_0", 3e-15), ("C2", "if_n", to_if_n, 3e-15))
    rows = judged(path, 5e-15)
    assert rows[("if_p", "lo_0", "gate")][5] and rows[("if_n", "lo_0", "gate")][5]
    port = rows[(coupling.IF_PORT, "lo_0", "gate")]
    assert port[3] == pytest.approx(6e-15 if fails else 0.0, rel=1e-6, abs=1e-21)
    assert port[5] != fails


@pytest.mark.parametrize("first, second", [(-41.0, -44.0), (-44.0, -41.0)])
def test_port_bound_follows_the_stronger_node_in_either_order(tmp_path, first, second):
    # the stronger probe, -41 dBc, reaches -33 dBc at 2 fF times 10^(8/20), 5.024 fF
    spec = specification.load()
    found = result(-45.0, -41.0)
    found["residue_probed"][("if_p", "lo_0", "gate")]["flo_if_dbc"] = first
    found["residue_probed"][("if_n", "lo_0", "gate")]["flo_if_dbc"] = second
    bounds, _ = coupling.load(coupling.write(found, tmp_path / "bounds.toml", spec), spec)
    assert bounds[(coupling.IF_PORT, "lo_0", "gate")] == pytest.approx(5.024e-15, rel=1e-3, abs=0)


def test_residue_of_a_coupling_against_a_second_simulation(tmp_path, monkeypatch):
    # 10 fF from g_lo_0 to if_p on the schematic against the committed 2 fF probe scaled by five
    spec = specification.load()
    _, found = coupling.load(coupling.path_for(spec), spec)
    built = json.loads(BUILT.read_text())
    tt = corners.ci(spec)[0]
    netlists = benches.prepare(tmp_path / "netlist", BUILT, spec)
    job = ("case", spec, tt, built["report"]["bias"]["tt"], tmp_path / "case", netlists, "g_lo_0", "if_p", None)
    monkeypatch.setattr(coupling, "PROBE", 10e-15)
    _, simulated = coupling._probe(job)
    predicted = coupling.residue_at(found, "if_p", "lo_0", "gate", 10e-15)
    print(f"10 fF from g_lo_0 to if_p: f_LO at the IF {simulated['flo_if_dbc']:.2f} dBc simulated, "
          f"{predicted['flo_if_dbc']:.2f} dBc from the probe")
    assert simulated["flo_if_dbc"] == pytest.approx(predicted["flo_if_dbc"], abs=1.0)
