from pathlib import Path

import klayout.db as db
import pytest

from aalsize import extract, spec as specification, spiral
from aalsize.mixer import core as mixer, sizes as record

SECOND = Path(__file__).resolve().parent / "cases" / "shmixer_sizes_second.json"
SECOND_SPEC = specification.load(SECOND.with_name("shmixer_second.toml"))


def feed_gds(path, labels=(("e_p", 10.0, 2.5),), rectangles=((0.0, 0.0, 100.0, 5.0),), core=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("shmixer")
    if core:
        inner = layout.create_cell("shmixer_core")
        inner.shapes(layout.layer(189, 0)).insert(db.DBox(*core))
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    metal, text = layout.layer(126, 0), layout.layer(126, 25)
    for left, bottom, right, upper in rectangles:
        top.shapes(metal).insert(db.DBox(left, bottom, right, upper))
    for name, x, y in labels:
        top.shapes(text).insert(db.DText(name, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def test_feed_line_against_hand_calculation(tmp_path):
    found = extract.feed_lines(feed_gds(tmp_path / "one.gds"))
    assert found == {"e_p": pytest.approx((500.0, 210.0))}
    # 100 um by 5 um of TopMetal1: 500 um2 at 5.649 aF/um2 and 210 um of edge at 37.383 aF/um
    # abs=0: pytest.approx keeps an absolute tolerance of 1e-12 besides rel, which would pass any value in fF
    assert extract.feed_capacitance(*found["e_p"]) == pytest.approx(10.675e-15, rel=1e-3, abs=0)


def test_feed_lines_add_up_by_net(tmp_path):
    path = feed_gds(tmp_path / "two.gds", labels=(("cs_p", 1.0, 1.0), ("cs_p", 1.0, 21.0)),
                    rectangles=((0, 0, 10, 5), (0, 20, 20, 25)))
    assert extract.feed_lines(path) == {"cs_p": pytest.approx((150.0, 80.0))}


def test_feed_line_counts_only_what_lies_off_the_core(tmp_path):
    # a line from a pad on the core up to a spiral, and a labelled pad copy wholly on the core
    path = feed_gds(tmp_path / "core.gds", labels=(("e_p", 2.5, 30.0), ("vdd", 50.0, 2.0)),
                    rectangles=((0, 0, 5, 40), (48, 0, 54, 6)), core=(0, 0, 60, 20))
    assert extract.feed_lines(path) == {"e_p": pytest.approx((100.0, 50.0))}


def test_feed_line_without_label_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="0 net labels"):
        extract.feed_lines(feed_gds(tmp_path / "bare.gds", labels=(("e_p", 500.0, 500.0),)))


def test_feed_line_with_two_nets_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="cs_p, e_p"):
        extract.feed_lines(feed_gds(tmp_path / "short.gds", labels=(("e_p", 10.0, 2.5), ("cs_p", 90.0, 2.5))))


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(extract.ExtractionError, match="can't read"):
        extract.feed_lines(path)


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="no cell"):
        extract.feed_lines(feed_gds(tmp_path / "one.gds"), top="absent")


def test_core_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(extract.ExtractionError, match="shmixer_core"):
        extract.core_subcircuit(path)


def core_netlist(path, ports=mixer.CORE_PORTS):
    # the core's ports run onto a continuation line, as a long .subckt line may
    path.write_text(f".subckt shmixer_core {' '.join(ports[:10])}\n+ {' '.join(ports[10:])}\n"
                    "X0 e_p g_lo_0 vss vss sg13_lv_nmos w=2.5u l=0.13u\n"
                    "X1 lo_0 g_lo_0 cap_cmim w=30u l=30u\n.ends\n")
    return path


def top_gds(path):
    return feed_gds(path, labels=(("e_p", 2.5, 30.0), ("cs_n", 12.5, 30.0)),
                    rectangles=((0, 0, 5, 40), (10, 0, 15, 40)), core=(0, 0, 60, 20))


def test_top_cell_takes_the_ports_of_the_block(tmp_path):
    text = extract.shmixer(record.read(SECOND, SECOND_SPEC), core_netlist(tmp_path / "core.spice"), top_gds(tmp_path / "top.gds"),
                           tmp_path / "shmixer.spice").read_text()
    lines = text.splitlines()
    assert f".subckt shmixer {' '.join(mixer.TOP_PORTS)}" in lines
    assert f"Xcore {' '.join(mixer.CORE_PORTS)} shmixer_core" in lines
    assert not any(word.lower().startswith("m=") for line in lines for word in line.split())


def test_core_with_its_ports_in_another_order_fails(tmp_path):
    # every port is there, but if_p and if_n change places, which would cross the IF outputs in Xcore
    ports = list(mixer.CORE_PORTS)
    first, second = ports.index("if_p"), ports.index("if_n")
    ports[first], ports[second] = ports[second], ports[first]
    core = core_netlist(tmp_path / "core.spice", ports=tuple(ports))
    target = tmp_path / "shmixer.spice"
    with pytest.raises(extract.ExtractionError, match="if_n if_p"):
        extract.shmixer(record.read(SECOND, SECOND_SPEC), core, top_gds(tmp_path / "top.gds"), target)
    assert not target.exists()


def test_core_with_other_ports_fails(tmp_path):
    core = core_netlist(tmp_path / "core.spice", ports=mixer.CORE_PORTS[:-3])
    with pytest.raises(extract.ExtractionError, match="vb_bleed"):
        extract.shmixer(record.read(SECOND, SECOND_SPEC), core, top_gds(tmp_path / "top.gds"), tmp_path / "shmixer.spice")


def test_substrate_branches_stand_once(tmp_path):
    sizes = record.read(SECOND, SECOND_SPEC)
    text = extract.shmixer(sizes, core_netlist(tmp_path / "core.spice"), top_gds(tmp_path / "top.gds"),
                           tmp_path / "shmixer.spice").read_text()
    spirals = [line.split() for line in text.splitlines() if line.startswith("XLE")]
    assert [words[1:4] for words in spirals] == [["e_p", "cs_p", "vss"], ["cs_n", "e_n", "vss"]]
    # the model's substrate branches are off, and each spiral end carries the same capacitance as wiring
    assert all(words[-1] == "substrate=0" for words in spirals)
    le = sizes["le"]
    expected = spiral.substrate_capacitance(w=le["w"], s=le["s"], d=le["d"], nr_r=le["nr_r"])
    wiring = [(words[1], float(words[3])) for words in map(str.split, text.splitlines()) if words and words[0].startswith("Csub_")]
    # one capacitor per spiral end, so a second one on the same net fails too
    assert sorted(net for net, _ in wiring) == sorted(("e_p", "cs_p", "e_n", "cs_n"))
    # the netlist prints six significant digits, so a band of 1e-5; abs=0, as the capacitance is in F
    assert all(value == pytest.approx(expected, rel=1e-5, abs=0) for _, value in wiring)
    assert 20e-15 < expected < 60e-15


def test_top_cell_carries_every_device_of_the_core(tmp_path):
    # the schematic of the core stands in for its extracted netlist, which holds the same devices
    from aalsize.mixer import netlist
    core = netlist.write(tmp_path / "netlist", SECOND, SECOND_SPEC)[0]
    text = extract.shmixer(record.read(SECOND, SECOND_SPEC), core, top_gds(tmp_path / "top.gds"), tmp_path / "shmixer.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line and line[0] not in "*.+"]
    kinds = {}
    for words in lines:
        kind = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor2",
                                                        "shmixer_core")), None)
        kinds[kind] = kinds.get(kind, 0) + 1
    plain = [words for words in lines if not words[0].upper().startswith("X")]
    assert kinds.pop(None) == len(plain)
    assert kinds == {"sg13_lv_nmos": 38, "sg13_lv_pmos": 2, "rppd": 8, "cap_cmim": 9, "inductor2": 2, "shmixer_core": 1}
    # nothing ideal but the spirals' substrate capacitance and the feed lines, both wiring to vss
    assert all(words[0].startswith(("Csub_", "Cfeed_")) and words[2] == "vss" for words in plain), plain
    assert not any(word.lower().startswith("m=") for words in lines for word in words)
