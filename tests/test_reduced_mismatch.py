"""Finding 41 of the design review: the kit draws w and l once per instance, so a device's spread depends on how
many instances a netlist gives it. One RF-pair device and one quad device are drawn as the schematic and as the
reduced netlist write them, many copies to a deck at tt, and the spreads of VGS at a fixed current are compared."""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from aalsize import corners, mismatch, ngspice, reduce, spec as specification, spiral
from aalsize.mixer import core, sizes as record
from aalsize.mixer.size import DRAIN_LEVEL, UNITS

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlist" / "shmixer_core.spice"
REDUCED = ROOT / "build" / "own" / "shmixer_reduced.spice"
CELL = "shmixer_core"
# every NMOS bulk of the core is on vss
BULK = "vss"
# one device of each kind, by its number in aalsize.mixer.core
DEVICES = {"rf": 5, "quad": 1}
# The spread of 1000 copies has a standard error of about 1/sqrt(2 * 1000), 2.2 percent, and the ratio of two
# spreads about 3.2 percent, so the bound lies about three standard errors from a true ratio of 1.
COPIES = 1000
BOUND = 0.10
# Seeds do not pair draws across decks (design review, finding 54), so one seed serves every deck and the views
# are compared as distributions.
SEED = 41


class SpreadError(ValueError):
    pass


def circuit(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; make netlist extract builds it")
    return reduce.parse(Path(path).read_text(), CELL)


def instances(found, device):
    """The transistor instances of one device of the core, told by their gate net and their drain and source nets
    in either order, as the reduction may swap them."""
    drain, driver, source = core.CONNECTIONS[device]
    gate = core.gate(driver)
    units = [unit for unit in found.devices if unit.model in reduce.TRANSISTORS
             and reduce.net_of(unit.nodes[1]) == gate
             and {reduce.net_of(unit.nodes[0]), reduce.net_of(unit.nodes[2])} == {drain, source}]
    if not units:
        raise SpreadError(f".subckt {found.name} holds no instance of M{device} ({drain}, {gate}, {source})")
    for unit in units:
        if reduce.net_of(unit.nodes[3]) != BULK:
            raise SpreadError(f"{unit.name} of M{device} has its bulk on {unit.nodes[3]}, not on {BULK}")
    return units


def fingers(unit):
    return reduce.number(unit.parameters.get("ng", "1")) * reduce.number(unit.parameters.get("m", "1"))


def unit_mismatches(schematic, reduced):
    """Each device whose reduced instances are not one for each drawn unit with that unit's fingers, in words."""
    found = []
    for device in core.CONNECTIONS:
        drawn, written = instances(schematic, device), instances(reduced, device)
        unit_fingers = {fingers(unit) for unit in drawn}
        if len(written) != len(drawn) or any(fingers(unit) not in unit_fingers for unit in written):
            found.append(f"M{device}: {len(written)} instances of {sorted({fingers(unit) for unit in written})} "
                         f"fingers for {len(drawn)} units of {sorted(unit_fingers)}")
    return found


def merged(units):
    """A deliberate test bug: the units of one device joined net by net and merged into one instance with m of
    them all, which is what the reduction must not write (finding 41)."""
    joined = [reduce.Device(unit.name, [reduce.net_of(node) for node in unit.nodes], unit.model, dict(unit.parameters))
              for unit in units]
    return reduce.merge_fingers(reduce.Subcircuit("merged", [], [], [], joined)).devices


def operating_points(built):
    """Each device's drain current, VGS, VDS and VSB at tt from the sizes record. Every device carries a quarter
    of the core current, the quad at its gate bias with the LO off and the sizing's drain level, the RF pair with
    its source at the sizing's common-source level, the drain level plus the spiral's DC drop."""
    bias = built["report"]["bias"]["tt"]
    le = built["devices"]["le"]
    drop = spiral.elements(le["w"], le["s"], le["d"], le["nr_r"], frequency=1.0).resistance * bias["core_current"] / 2
    source = DRAIN_LEVEL + drop
    current = bias["core_current"] / 4
    return {"quad": (current, bias["vb_lo_dc"], DRAIN_LEVEL, 0.0),
            "rf": (current, bias["vb_rf"] - source, bias["if_target"] - source, source)}


def deck(units, device, point, corner, title, copies=COPIES):
    """Copies of one device's instances, each fed its drain current with its gate held above its drain so that
    VDS stays at the operating point, and one op that prints every copy's VGS."""
    current, vgs, vds, vsb = point
    drain, driver, source = core.CONNECTIONS[device]
    lines = [f"* {title}, {copies} copies at {corner.name}, written by tests/test_reduced_mismatch.py",
             *mismatch.libraries(corner, SEED, passives=False), f".temp {corner.temp}", f"vbulk bulk 0 {-vsb:.6g}"]
    for index in range(copies):
        nets = {drain: f"drain_{index}", core.gate(driver): f"gate_{index}", source: "0",
                BULK: "0" if source == BULK else "bulk"}
        # the nodeset starts each copy at its operating point, which spares the op its gmin stepping
        lines += [f"iset_{index} 0 drain_{index} {current:.6g}",
                  f"vshift_{index} gate_{index} drain_{index} {vgs - vds:.6g}", f".nodeset v(drain_{index})={vds:.6g}"]
        lines += [reduce.Device(f"xunit_{index}_{position}", [nets[reduce.net_of(node)] for node in unit.nodes],
                                unit.model, unit.parameters).line() for position, unit in enumerate(units)]
    printed = " ".join(f"v(gate_{index})" for index in range(copies))
    return "\n".join(lines + [".control", "set num_threads=1", "op", f"print {printed}", "quit", ".endc", ".end", ""])


def gate_voltages(folder, copies=COPIES):
    """Every copy's VGS from the run in folder."""
    printed = ngspice.printed(folder)
    values = [printed.get(f"v(gate_{index})") for index in range(copies)]
    missing = [index for index, value in enumerate(values) if value is None or not math.isfinite(value)]
    if missing:
        raise SpreadError(f"{Path(folder) / 'ngspice.log'} lacks the VGS of {len(missing)} copies, "
                          f"the first of them copy {missing[0]}")
    return np.array(values)


def spread_ratio(drawn, other):
    """The spread of other over that of drawn, the schematic's, each a sample of at least two finite values."""
    samples = []
    for values in (drawn, other):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise SpreadError(f"the sample {values!r} is not a list of numbers") from None
        if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
            raise SpreadError("a sample needs at least two values, all finite")
        samples.append(np.std(values, ddof=1))
    if not samples[0] > 0:
        raise SpreadError("the schematic's sample has no spread")
    return float(samples[1] / samples[0])


def within(ratio, bound=BOUND):
    return 1 - bound <= ratio <= 1 + bound


@pytest.fixture(scope="module")
def netlists():
    return {"schematic": circuit(SCHEMATIC), "reduced": circuit(REDUCED)}


@pytest.fixture(scope="module")
def spreads(netlists, tmp_path_factory):
    """VGS of every copy, {(kind, view): values}, with the RF device also merged into one instance."""
    spec = specification.load()
    path = record.path_for(spec)
    if not path.is_file():
        pytest.fail(f"{path} is missing; make size writes it")
    points = operating_points(json.loads(path.read_text()))
    tt = corners.ci(spec)[0]
    folder = tmp_path_factory.mktemp("spreads")
    jobs = {}
    for kind, device in DEVICES.items():
        for view in ("schematic", "reduced"):
            jobs[kind, view] = instances(netlists[view], device)
    jobs["rf", "merged"] = merged(jobs["rf", "reduced"])

    def run(key):
        kind, view = key
        text = deck(jobs[key], DEVICES[kind], points[kind], tt, f"M{DEVICES[kind]} as the {view} view draws it")
        ngspice.run(text, folder / f"{kind}_{view}", [])
        return gate_voltages(folder / f"{kind}_{view}")
    # two ngspice runs at a time, the most this machine's tests may take
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def report(spreads, kind, view):
    drawn, other = spreads[kind, "schematic"], spreads[kind, view]
    ratio = spread_ratio(drawn, other)
    print(f"{kind} M{DEVICES[kind]}: VGS spread {np.std(drawn, ddof=1) * 1e3:.3f} mV as the schematic draws it, "
          f"{np.std(other, ddof=1) * 1e3:.3f} mV {view}, ratio {ratio:.3f}, mean VGS {np.mean(drawn):.4f} and "
          f"{np.mean(other):.4f} V, {COPIES} copies each")
    return ratio


def test_the_reduction_keeps_one_instance_per_drawn_unit(netlists):
    assert unit_mismatches(netlists["schematic"], netlists["reduced"]) == []
    for device in core.CONNECTIONS:
        assert len(instances(netlists["schematic"], device)) == UNITS


def test_the_unit_check_finds_a_merged_device(netlists):
    reduced = reduce.Subcircuit(CELL, [], [], [], list(netlists["reduced"].devices))
    units = instances(reduced, DEVICES["rf"])
    reduced.devices = [unit for unit in reduced.devices if unit not in units] + merged(units)
    found = unit_mismatches(netlists["schematic"], reduced)
    assert found == ["M5: 1 instances of [64.0] fingers for 4 units of [16.0]"]


def test_the_unit_check_finds_a_unit_split_in_two(netlists):
    reduced = reduce.Subcircuit(CELL, [], [], [], list(netlists["reduced"].devices))
    first = instances(reduced, DEVICES["quad"])[0]
    half = reduce.number(first.parameters["m"]) / 2
    twins = [reduce.Device(f"{first.name}_{side}", list(first.nodes), first.model,
                           {**first.parameters, "m": f"{half:g}"}) for side in ("a", "b")]
    reduced.devices = [unit for unit in reduced.devices if unit is not first] + twins
    found = unit_mismatches(netlists["schematic"], reduced)
    assert found == ["M1: 5 instances of [2.0, 4.0] fingers for 4 units of [4.0]"]


@pytest.mark.parametrize("kind", DEVICES)
def test_the_reduced_netlist_carries_the_schematic_spread(spreads, kind):
    assert within(report(spreads, kind, "reduced"))


def test_an_rf_device_merged_into_one_instance_fails_the_bound(spreads):
    # the design review measured 1.72 times the schematic's spread over 600 samples
    assert report(spreads, "rf", "merged") > 1 + BOUND


def test_the_merged_copy_is_one_instance_with_every_finger(netlists):
    units = instances(netlists["reduced"], DEVICES["rf"])
    device, = merged(units)
    assert fingers(device) == sum(fingers(unit) for unit in units) == 64


def test_the_deck_draws_the_kit_mismatch_at_a_fixed_seed(netlists):
    tt = corners.ci(specification.load())[0]
    units = instances(netlists["reduced"], DEVICES["rf"])
    text = deck(units, DEVICES["rf"], (1e-4, 0.5, 0.4, 0.3), tt, "M5", copies=2)
    lines = text.splitlines()
    assert lines.count(".lib cornerMOSlv.lib mos_tt_mismatch") == 1 and lines.count(f".option seed={SEED}") == 1
    # each copy holds every unit, its drain and gate on its own nodes, the source on ground and the bulk at -VSB
    copy = [line for line in lines if line.startswith("xunit_1_")]
    assert len(copy) == len(units) == 4
    assert all(sorted(line.split()[1:5]) == ["0", "bulk", "drain_1", "gate_1"] for line in copy)
    assert {"vbulk bulk 0 -0.3", "vshift_1 gate_1 drain_1 0.1", "iset_1 0 drain_1 0.0001"} <= set(lines)


@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_the_bound_holds_just_inside_and_fails_just_past_it(ratio, inside):
    assert within(ratio) is inside


@pytest.mark.parametrize("scale, inside", [(1.11, False), (0.89, False), (1.09, True), (0.91, True)])
def test_the_spread_ratio_in_either_order(scale, inside):
    drawn = np.array([-1.0, 0.0, 1.0, 2.0])
    assert spread_ratio(drawn, drawn * scale) == pytest.approx(scale)
    assert within(spread_ratio(drawn, drawn * scale)) is inside


@pytest.mark.parametrize("drawn, other", [([1.0], [1.0, 2.0]), ([1.0, 2.0], []), ([1.0, float("nan")], [1.0, 2.0]),
                                          ([1.0, 1.0], [1.0, 2.0]), ([1.0, 2.0], ["low", 1.0]), (None, [1.0, 2.0])])
def test_a_missing_or_garbled_sample_is_refused(drawn, other):
    with pytest.raises(SpreadError):
        spread_ratio(drawn, other)


def test_a_run_whose_log_lacks_a_copy_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("v(gate_0) = 4.5e-01\nv(gate_2) = 4.4e-01\n")
    with pytest.raises(SpreadError, match="lacks the VGS of 1 copies, the first of them copy 1"):
        gate_voltages(tmp_path, copies=3)


def test_a_netlist_without_the_device_fails():
    found = reduce.parse(".subckt shmixer_core a\nX1 e_p g_lo_90 vss vss sg13_lv_nmos w=8u l=0.5u ng=4\n.ends", CELL)
    with pytest.raises(SpreadError, match="no instance of M1"):
        instances(found, 1)


def test_a_record_without_the_tt_bias_fails():
    with pytest.raises(KeyError):
        operating_points({"devices": {}, "report": {"bias": {"ss_hot_low": {}}}})


def test_a_unit_with_its_bulk_off_vss_fails():
    found = reduce.parse(".subckt shmixer_core a\nX1 if_p g_rf_p cs_p cs_p sg13_lv_nmos w=80u l=0.13u ng=16\n.ends",
                         CELL)
    with pytest.raises(SpreadError, match="bulk on cs_p"):
        instances(found, 5)
