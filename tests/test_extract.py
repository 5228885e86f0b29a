import klayout.db as db
import pytest

from aalsize import extract, spiral
from aalsize import spec as specification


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
    assert extract.feed_capacitance(*found["e_p"]) == pytest.approx(10.675e-15, rel=1e-3)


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


def test_substrate_branches_stand_once(tmp_path):
    spec = specification.load()
    core = tmp_path / "core.spice"
    core.write_text(".subckt shmixer_core vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n e_p e_n cs_p cs_n\n"
                    "X0 e_p lo_0 vss vss sg13_lv_nmos w=2.5u l=0.13u\n.ends\n")
    gds = feed_gds(tmp_path / "top.gds", labels=(("e_p", 2.5, 30.0), ("cs_n", 12.5, 30.0)),
                   rectangles=((0, 0, 5, 40), (10, 0, 15, 40)), core=(0, 0, 60, 20))
    text = extract.shmixer(spec, core, gds, tmp_path / "shmixer.spice").read_text()
    spirals = [line.split() for line in text.splitlines() if line.startswith("XLE")]
    assert [words[1:4] for words in spirals] == [["e_p", "cs_p", "vss"], ["cs_n", "e_n", "vss"]]
    # the model's substrate branches are off, and each spiral end carries the same capacitance as wiring
    assert all(words[-1] == "substrate=0" for words in spirals)
    le = spec["sizes"]["le"]
    expected = spiral.substrate_capacitance(w=le["w"], s=le["s"], d=le["d"], nr_r=le["nr_r"])
    wiring = [(words[1], float(words[3])) for words in map(str.split, text.splitlines()) if words and words[0].startswith("Csub_")]
    # one capacitor per spiral end, so a second one on the same net fails too
    assert sorted(net for net, _ in wiring) == sorted(("e_p", "cs_p", "e_n", "cs_n"))
    assert all(value == pytest.approx(expected) for _, value in wiring)
    assert 20e-15 < expected < 60e-15
