import re
from collections import defaultdict

import pytest

from aalsize import netlist, spec as specification
from aalsize.mixer import core


@pytest.fixture(scope="module")
def spec():
    return specification.load()


@pytest.fixture(scope="module")
def written(spec, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {path.stem: path.read_text() for path in netlist.mixer(spec, folder)}


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def test_core_ports_and_devices(written):
    text = written["shmixer_core"]
    assert re.search(r"^\.subckt shmixer_core vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n e_p e_n cs_p cs_n$", text, re.M)
    models = defaultdict(int)
    for words in instances(text):
        model = next(word for word in words[1:] if "=" not in word and word in ("sg13_lv_nmos", "rppd", "cap_cmim"))
        models[model] += 1
    # four LO devices and four RF devices of four units each, and six dummies
    assert models == {"sg13_lv_nmos": 38, "rppd": 2, "cap_cmim": 3}


def test_every_lo_and_rf_device_has_four_units_on_its_nets(written):
    units = defaultdict(set)
    for words in instances(written["shmixer_core"]):
        if "sg13_lv_nmos" in words and not words[0].startswith("XMD"):
            units[words[0].split("_")[0]].add(tuple(words[1:5]))
    assert {name: len(nets) for name, nets in units.items()} == {f"XM{index}": 1 for index in range(1, 9)}
    assert units["XM1"] == {("e_p", "lo_0", "vss", "vss")}
    assert units["XM3"] == {("e_n", "lo_90", "vss", "vss")}
    assert units["XM5"] == {("if_p", "rf_p", "cs_p", "vss")}
    assert units["XM8"] == {("if_n", "rf_p", "cs_n", "vss")}


def test_rf_pairs_cancel_at_dc(written):
    # each IF node takes one device of each pair, driven from opposite RF inputs
    drains = defaultdict(list)
    for words in instances(written["shmixer_core"]):
        if "sg13_lv_nmos" in words and words[1] in ("if_p", "if_n") and words[0].endswith("_1"):
            drains[words[1]].append((words[2], words[3]))
    assert sorted(drains["if_p"]) == [("rf_n", "cs_n"), ("rf_p", "cs_p")]
    assert sorted(drains["if_n"]) == [("rf_n", "cs_p"), ("rf_p", "cs_n")]


def test_no_multiplier_and_no_ideal_element(written):
    for text in written.values():
        for words in instances(text):
            assert not any(word.lower().startswith("m=") for word in words), words
        assert not re.search(r"^[rclvieg]\S*\s", text, re.M | re.I)


def test_top_holds_two_three_terminal_spirals(written, spec):
    spirals = [words for words in instances(written["shmixer"]) if "inductor2" in words]
    assert [words[1:4] for words in spirals] == [["e_p", "cs_p", "vss"], ["cs_n", "e_n", "vss"]]
    le = spec["sizes"]["le"]
    assert f"nr_r={le['nr_r']}" in spirals[0]


def test_quad_shares_one_centroid():
    sizes = specification.load()["sizes"]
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


def test_spec_without_a_size_fails(tmp_path, spec):
    sizes = {key: value for key, value in spec["sizes"].items() if key != "load"}
    with pytest.raises(Exception, match="load"):
        netlist.mixer({**spec, "sizes": sizes}, tmp_path)
