import json
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from aalsize import spec as specification
from aalsize.mixer import core, netlist, sizes as record

CASES = Path(__file__).resolve().parent / "cases"
SECOND = CASES / "shmixer_sizes_second.json"
SECOND_SPEC = specification.load(CASES / "shmixer_second.toml")


@pytest.fixture(scope="module")
def sizes():
    return record.read(SECOND, SECOND_SPEC)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {path.stem: path.read_text() for path in netlist.write(folder, SECOND, SECOND_SPEC)}


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def by_name(text):
    return {words[0]: words for words in instances(text)}


def model(words):
    return next(word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor2",
                                                        "shmixer_core"))


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_written_from_the_second_record(written):
    assert "tests/cases/shmixer_sizes_second.json" in written["shmixer_core"].splitlines()[0]


def test_core_ports_and_devices(written):
    text = written["shmixer_core"]
    assert re.search(rf"^\.subckt shmixer_core {' '.join(core.CORE_PORTS)}$", text, re.M)
    models = Counter(model(words) for words in instances(text))
    # 32 quad and RF units with six dummies, two bleeders, six bias resistors and two loads,
    # six coupling capacitors with the two tank capacitors and the IF capacitor
    assert models == {"sg13_lv_nmos": 38, "sg13_lv_pmos": 2, "rppd": 8, "cap_cmim": 9}


def test_top_ports(written):
    text = written["shmixer"]
    assert re.search(rf"^\.subckt shmixer {' '.join(core.TOP_PORTS)}$", text, re.M)
    assert by_name(text)["Xcore"][1:-1] == list(core.CORE_PORTS)
    assert set(core.TOP_PORTS) == set(core.CORE_PORTS) - {"e_p", "e_n", "cs_p", "cs_n"}


def test_every_lo_and_rf_device_has_four_units_on_its_gate_net(written):
    units = defaultdict(set)
    for words in instances(written["shmixer_core"]):
        if "sg13_lv_nmos" in words and not words[0].startswith("XMD"):
            units[words[0].split("_")[0]].add(tuple(words[1:5]))
    assert {name: len(nets) for name, nets in units.items()} == {f"XM{index}": 1 for index in range(1, 9)}
    assert units["XM1"] == {("e_p", "g_lo_0", "vss", "vss")}
    assert units["XM2"] == {("e_p", "g_lo_180", "vss", "vss")}
    assert units["XM3"] == {("e_n", "g_lo_90", "vss", "vss")}
    assert units["XM4"] == {("e_n", "g_lo_270", "vss", "vss")}
    assert units["XM5"] == {("if_p", "g_rf_p", "cs_p", "vss")}
    assert units["XM8"] == {("if_n", "g_rf_p", "cs_n", "vss")}
    names = Counter(words[0].split("_")[0] for words in instances(written["shmixer_core"]) if "sg13_lv_nmos" in words)
    assert all(names[f"XM{index}"] == 4 for index in range(1, 9))


def test_no_gate_on_a_pad(written):
    pads = {"rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270"}
    for words in instances(written["shmixer_core"]):
        if model(words).startswith("sg13_lv_nmos"):
            assert words[2] not in pads, words


def test_rf_pairs_cancel_at_dc(written):
    # each IF node takes one device of each pair, driven from opposite RF inputs
    drains = defaultdict(list)
    for words in instances(written["shmixer_core"]):
        if "sg13_lv_nmos" in words and words[1] in ("if_p", "if_n") and words[0].endswith("_1"):
            drains[words[1]].append((words[2], words[3]))
    assert sorted(drains["if_p"]) == [("g_rf_n", "cs_n"), ("g_rf_p", "cs_p")]
    assert sorted(drains["if_n"]) == [("g_rf_n", "cs_p"), ("g_rf_p", "cs_n")]


def test_inputs_are_coupled_and_biased(written, sizes):
    devices = by_name(written["shmixer_core"])
    for port, (coupling, bias, bias_port) in core.INPUTS.items():
        capacitor = devices[f"XCC_{port}"]
        assert capacitor[1:3] == [port, f"g_{port}"] and model(capacitor) == "cap_cmim"
        assert parameters(capacitor) == {"w": f"{sizes[coupling]['w']}u", "l": f"{sizes[coupling]['l']}u"}
        resistor = devices[f"XRB_{port}"]
        assert resistor[1:4] == [f"g_{port}", bias_port, "vss"] and model(resistor) == "rppd"
        assert parameters(resistor) == {"w": f"{sizes[bias]['w']}u", "l": f"{sizes[bias]['l']}u", "b": "0"}
    assert {core.INPUTS[port][2] for port in ("lo_0", "lo_90", "lo_180", "lo_270")} == {"vb_lo"}
    assert {core.INPUTS[port][2] for port in ("rf_p", "rf_n")} == {"vb_rf"}


def test_bleeders_feed_the_if_nodes(written, sizes):
    bleeders = [words for words in instances(written["shmixer_core"]) if "sg13_lv_pmos" in words]
    assert sorted(words[1:5] for words in bleeders) == [["if_n", "vb_bleed", "vdd", "vdd"], ["if_p", "vb_bleed", "vdd", "vdd"]]
    size = sizes["bleeder"]
    assert all(parameters(words) == {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": str(size["ng"])} for words in bleeders)


def test_units_and_dummies_take_their_row_sizes(written, sizes):
    devices = by_name(written["shmixer_core"])
    groups = Counter()
    for unit in core.transistors(sizes):
        group = unit["place"][0]
        size = sizes[group]
        words = devices[f"X{unit['name']}"]
        assert parameters(words) == {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": str(size["ng"])}, words
        groups[group, unit["device"] is None] += 1
    assert groups == {("quad", False): 16, ("quad", True): 4, ("rf", False): 16, ("rf", True): 2}


def test_loads_and_capacitors_take_the_record(written, sizes):
    devices = by_name(written["shmixer_core"])
    assert [devices[name][1:4] for name in ("XRL1", "XRL2")] == [["vdd", "if_p", "vss"], ["vdd", "if_n", "vss"]]
    assert parameters(devices["XRL1"])["l"] == f"{sizes['load']['l']}u"
    assert parameters(devices["XCE1"])["w"] == f"{sizes['tank_cap']['w']}u"
    assert parameters(devices["XCIF"])["w"] == f"{sizes['if_cap']['w']}u"


def test_no_multiplier_and_no_ideal_element(written):
    for text in written.values():
        for words in instances(text):
            assert not any(word.lower().startswith("m=") for word in words), words
        assert not re.search(r"^[rclvieg]\S*\s", text, re.M | re.I)


def test_top_holds_two_three_terminal_spirals(written, sizes):
    spirals = [words for words in instances(written["shmixer"]) if "inductor2" in words]
    assert [words[1:4] for words in spirals] == [["e_p", "cs_p", "vss"], ["cs_n", "e_n", "vss"]]
    assert f"nr_r={sizes['le']['nr_r']}" in spirals[0]


def test_quad_shares_one_centroid(sizes):
    places = defaultdict(list)
    for unit in core.transistors(sizes):
        group, row, column = unit["place"]
        if group == "quad" and unit["device"]:
            places[unit["device"]].append((row, column))
    centroids = {device: (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots)) for device, spots in places.items()}
    assert set(centroids.values()) == {(0.5, 3.5)}


def test_spec_with_another_kit_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('[block]\nname = "shmixer"\nkit = "nokit"\n')
    with pytest.raises(specification.SpecError, match="nokit"):
        specification.load(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(specification.SpecError, match="no specification"):
        specification.load(tmp_path / "absent.toml")


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[block\nkit = "ihp-sg13g2"\n')
    with pytest.raises(specification.SpecError):
        specification.load(path)


def test_record_without_a_size_fails_and_writes_nothing(tmp_path):
    written = json.loads(SECOND.read_text())
    del written["devices"]["load"]
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    with pytest.raises(record.SizesError, match="load"):
        netlist.write(tmp_path / "netlist", path, SECOND_SPEC)
    assert not (tmp_path / "netlist").exists()


def test_command_reports_a_missing_record(tmp_path, capsys):
    from aalsize.__main__ import main
    assert main(["netlist", "--sizes", str(tmp_path / "absent.json"), "--to", str(tmp_path / "netlist")]) == 2
    assert "no sizes at" in capsys.readouterr().err


def test_wide_bleeder_splits_into_near_equal_instances(tmp_path):
    written = json.loads(SECOND.read_text())
    written["devices"]["bleeder"] = {"w": 354.13, "l": 1.0, "ng": 71}
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    text = {file.stem: file.read_text() for file in netlist.write(tmp_path / "netlist", path, SECOND_SPEC)}["shmixer_core"]
    for drain in ("if_p", "if_n"):
        pieces = [parameters(words) for words in instances(text) if "sg13_lv_pmos" in words and words[1] == drain]
        fingers = [int(piece["ng"]) for piece in pieces]
        widths = [float(piece["w"].removesuffix("u")) for piece in pieces]
        assert len(pieces) == 5 and sum(fingers) == 71 and max(fingers) - min(fingers) <= 1
        assert max(fingers) <= core.BLEEDER_FINGERS
        assert sum(widths) == pytest.approx(354.13, abs=1e-9)
        assert all(width / count == pytest.approx(354.13 / 71, abs=1e-3) for width, count in zip(widths, fingers))
        assert {piece["l"] for piece in pieces} == {"1.0u"}
