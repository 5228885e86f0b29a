import re
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from aalsize import __main__ as cli, ngspice as simulator, tables

SLICE = Path(__file__).parent / "cases" / "sg13_lv_nmos_tt_slice.csv"
BUILT = tables.FOLDER


@pytest.fixture(scope="module")
def table():
    return tables.Table.read(SLICE)


def built(device, corner):
    if not (BUILT / tables.file_name(device, corner)).is_file():
        pytest.fail("build/tables is missing; make test builds it through make tables")
    return tables.load(device, corner, BUILT)


def ngspice(folder, lines):
    """Run a deck of the given lines against mos_tt and return every 'name = value' it prints."""
    deck = ["* tables check", ".lib cornerMOSlv.lib mos_tt", *lines, ".end", ""]
    simulator.run("\n".join(deck), folder / "run", [])
    return simulator.printed(folder / "run")


def on_grid(table, axis, value):
    return bool(np.isclose(table.axes[tables.GRID.index(axis)], value, rtol=0, atol=1e-9).any())


def test_point_against_direct_op(table, tmp_path):
    point = table.at_vgs(0.6, temp=27, length=0.13, vds=0.6, vsb=0.2, finger=5.0)
    width = 5.0 * tables.FINGERS
    found = ngspice(tmp_path, [
        "* gate and drain 0.6 V above the source, the body 0.2 V below it",
        "vg g 0 0.8", "vd d 0 0.8", "vs s 0 0.2", "vb b 0 0",
        f"xm1 d g s b sg13_lv_nmos w={width:g}u l=0.13u ng={tables.FINGERS}",
        ".control", "set num_threads=1", "op",
        "print @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm]", ".endc"])
    assert "@n.xm1.nsg13_lv_nmos[ids]" in found
    assert point.id_w * width == pytest.approx(found["@n.xm1.nsg13_lv_nmos[ids]"], rel=0.01, abs=0)
    assert point.gmid * point.id_w * width == pytest.approx(found["@n.xm1.nsg13_lv_nmos[gm]"], rel=0.01, abs=0)


def test_two_micron_fingers_against_direct_op(table, tmp_path):
    assert on_grid(table, "vgs", 0.45) and on_grid(table, "vds", 0.6)
    point = table.at_vgs(0.45, temp=27, length=0.13, vds=0.6, vsb=0.0, finger=2.0)
    found = ngspice(tmp_path, [
        "vg g 0 0.45", "vd d 0 0.6",
        "xm1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
        ".control", "set num_threads=1", "op",
        "print @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm]", ".endc"])
    assert "@n.xm1.nsg13_lv_nmos[ids]" in found and "@n.xm1.nsg13_lv_nmos[gm]" in found
    assert point.id_w * 4.0 == pytest.approx(found["@n.xm1.nsg13_lv_nmos[ids]"], rel=0.01, abs=0)
    assert point.gmid * point.id_w * 4.0 == pytest.approx(found["@n.xm1.nsg13_lv_nmos[gm]"], rel=0.01, abs=0)


def test_finger_width_moves_the_current_density(table):
    bias = {"temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0}
    narrow = table.at_vgs(0.45, finger=2.0, **bias).id_w
    wide = table.at_vgs(0.45, finger=5.0, **bias).id_w
    # the kit's PSP gives about 2.8 and 3.8 uA/um for single fingers of 2 and 5 um
    assert wide > 1.1 * narrow


@pytest.mark.parametrize("finger", [3.0, 2.001])
def test_finger_width_off_the_table_fails(table, finger):
    bias = {"temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0, "finger": finger}
    named = re.escape(f"finger width {finger:g} um is not in the table (2, 5 um)")
    with pytest.raises(tables.TableError, match=named):
        table.curves(**bias)
    for call, value in ((table.at_vgs, 0.45), (table.at_gmid, 12.0), (table.at_id_w, 1e-6)):
        with pytest.raises(tables.TableError, match=named):
            call(value, **bias)


def test_ft_against_unity_current_gain(table, tmp_path):
    point = table.at_vgs(0.6, temp=27, length=0.13, vds=0.6, vsb=0.0, finger=5.0)
    found = ngspice(tmp_path, [
        "vg bias 0 0.6", "lg bias g 1", "ig 0 g dc 0 ac 1", "vd d 0 0.6",
        f"xm1 d g 0 0 sg13_lv_nmos w={5.0 * tables.FINGERS:g}u l=0.13u ng={tables.FINGERS}",
        ".control", "set num_threads=1", "ac dec 100 1e8 1e12", "let gain = mag(i(vd))",
        "meas ac crossing when gain=1", ".endc"])
    assert "crossing" in found
    # The drain short lets the gate-drain capacitance carry current forward, which puts the crossing about
    # 12 percent above gm/(2 pi cgg). A missing 2 pi is a factor of 6.3, and PSP's intrinsic cgg alone,
    # without the overlap capacitances, a factor of 3.4.
    assert point.ft == pytest.approx(found["crossing"], rel=0.2)


@pytest.mark.parametrize("finger", tables.FINGER_WIDTHS)
def test_lookups_agree_with_each_other(table, finger):
    bias = {"temp": 27, "length": 0.5, "vds": 0.5, "vsb": 0.1, "finger": finger}
    point = table.at_gmid(12.0, **bias)
    assert point.gmid == pytest.approx(12.0)
    again = table.at_vgs(point.vgs, **bias)
    assert again.id_w == pytest.approx(point.id_w, rel=1e-6, abs=0)
    assert table.at_id_w(point.id_w, **bias).vgs == pytest.approx(point.vgs, rel=1e-6)
    # a lower gm/ID needs a higher VGS and current density
    stronger = table.at_gmid(8.0, **bias)
    assert stronger.vgs > point.vgs and stronger.id_w > point.id_w


@pytest.mark.parametrize("finger", tables.FINGER_WIDTHS)
def test_body_bias_raises_the_threshold(table, finger):
    low = table.at_vgs(0.6, temp=27, length=0.13, vds=0.6, vsb=0.0, finger=finger)
    high = table.at_vgs(0.6, temp=27, length=0.13, vds=0.6, vsb=0.2, finger=finger)
    assert high.vth > low.vth and high.id_w < low.id_w


@pytest.mark.parametrize("bias", [
    {"vds": 1.321}, {"vds": 0.039}, {"vsb": 0.201}, {"vsb": -0.001}, {"length": 0.14}, {"length": 0.35},
    {"temp": 28}, {"temp": 125},
])
def test_just_past_each_edge_fails(table, bias):
    inside = {"temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0, "finger": 2.0, **bias}
    with pytest.raises(tables.TableError):
        table.at_vgs(0.6, **inside)


def test_edges_themselves_answer(table):
    frame = pd.read_csv(SLICE, comment="#")
    for vds, vsb, finger in ((0.04, 0.0, 2.0), (1.32, 0.2, 5.0)):
        for vgs in (0.0, 1.325):
            point = table.at_vgs(vgs, temp=27, length=0.5, vds=vds, vsb=vsb, finger=finger)
            at = {"finger_um": finger, "l_um": 0.5, "temp_c": 27, "vsb": vsb, "vds": vds, "vgs": vgs}
            row = frame[np.logical_and.reduce([np.isclose(frame[axis], value, rtol=0, atol=1e-9)
                                               for axis, value in at.items()])]
            assert len(row) == 1, at
            assert point.vgs == pytest.approx(vgs, rel=0, abs=1e-9)
            assert point.id_w == pytest.approx(row["ids"].iloc[0] / (finger * tables.FINGERS), rel=1e-9, abs=0)
            assert point.gmid == pytest.approx(row["gm"].iloc[0] / row["ids"].iloc[0], rel=1e-9, abs=0)


def test_gate_and_target_just_past_the_table_fail(table):
    bias = {"temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0, "finger": 2.0}
    _, curves = table.curves(**bias)
    peak, lowest = curves["gmid"].max(), curves["gmid"][-1]
    for call, value in ((table.at_vgs, 1.326), (table.at_vgs, -0.001), (table.at_gmid, peak * 1.001),
                        (table.at_gmid, lowest * 0.999), (table.at_id_w, curves["id_w"][-1] * 1.001),
                        (table.at_id_w, curves["id_w"][0] * 0.999)):
        with pytest.raises(tables.TableError):
            call(value, **bias)
    assert table.at_gmid(peak, **bias).gmid == pytest.approx(peak)
    assert table.at_gmid(lowest, **bias).vgs == pytest.approx(1.325)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.Table.read(tmp_path / "absent.csv")
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("sg13_lv_nmos", "tt", tmp_path)


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "no header":
        return "".join(lines[1:])
    if how == "word for a number":
        fields = lines[5].split(",")
        fields[6] = "abc"
        return "".join(lines[:5]) + ",".join(fields) + "".join(lines[6:])
    if how == "row missing":
        return "".join(lines[:5] + lines[6:])
    if how == "row twice":
        return "".join(lines[:6] + lines[5:])
    if how == "column missing":
        return "".join(",".join(line.rstrip("\n").split(",")[:-1]) + "\n" if index else line
                       for index, line in enumerate(lines))
    if how == "finger column missing":
        return "".join(line.split(",", 1)[1] if index else line for index, line in enumerate(lines))
    if how == "finger count missing":
        return re.sub(r" fingers=\d+", "", lines[0]) + "".join(lines[1:])
    if how == "cut mid-line":
        return text[: len(text) // 2]
    if how == "empty value":
        fields = lines[5].split(",")
        fields[6] = ""
        return "".join(lines[:5]) + ",".join(fields) + "".join(lines[6:])
    if how == "header only":
        return "".join(lines[:2])
    raise AssertionError(how)


@pytest.mark.parametrize("how", ["no header", "word for a number", "row missing", "row twice", "column missing",
                                 "finger column missing", "finger count missing", "cut mid-line", "empty value",
                                 "header only"])
def test_garbled_table_fails(tmp_path, how):
    path = tmp_path / "garbled.csv"
    text = SLICE.read_text()
    garbled = garble(text, how)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(tables.TableError, match={"finger column missing": "finger_um", "finger count missing": "fingers"}
                       .get(how)):
        tables.Table.read(path)


def test_writer_matches_pandas(tmp_path):
    frame = pd.read_csv(SLICE, comment="#")
    path = tables.write(frame, tmp_path / "written.csv", "sg13_lv_nmos", "tt")
    first, rest = path.read_text().split("\n", 1)
    assert first == "# generated by aalsize.tables (make tables) device=sg13_lv_nmos corner=tt fingers=2"
    assert rest == frame.to_csv(index=False, float_format="%.6g")


def test_wrong_table_under_a_name_fails(tmp_path):
    shutil.copy(SLICE, tmp_path / tables.file_name("sg13_lv_pmos", "tt"))
    with pytest.raises(tables.TableError, match="not sg13_lv_pmos"):
        tables.load("sg13_lv_pmos", "tt", tmp_path)


def test_table_of_another_corner_under_a_name_fails(tmp_path):
    shutil.copy(SLICE, tmp_path / tables.file_name("sg13_lv_nmos", "ss"))
    with pytest.raises(tables.TableError, match="holds sg13_lv_nmos at tt, not sg13_lv_nmos at ss"):
        tables.load("sg13_lv_nmos", "ss", tmp_path)


def test_table_of_one_vsb_fails(tmp_path):
    frame = pd.read_csv(SLICE, comment="#")
    path = tables.write(frame[frame["vsb"] == 0.0], tmp_path / "one_vsb.csv", "sg13_lv_nmos", "tt")
    with pytest.raises(tables.TableError, match="VSB, VDS and VGS each need two values"):
        tables.Table.read(path)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_deck_draws_each_instance_at_its_labelled_width(device):
    text, _, instances = tables.deck(device, "tt")
    drawn = re.findall(rf"^x(\d+) d g 0 b {device} w=(\S+)u l=(\S+)u ng=(\d+)$", text, re.M)
    assert len(drawn) == len(instances) == len(tables.FINGER_WIDTHS) * len(tables.LENGTHS)
    assert sorted(int(index) for index, *_ in drawn) == list(range(len(instances)))
    # the figures of instance x<index> are labelled with instances[index], and each is divided by finger times count
    for index, width, length, fingers in drawn:
        label = instances[int(index)]
        assert int(fingers) == label["fingers"] == tables.FINGERS
        assert float(width) == pytest.approx(label["finger"] * tables.FINGERS, rel=1e-9, abs=0)
        assert float(length) == pytest.approx(label["length"], rel=1e-9, abs=0)
    assert {(label["finger"], label["length"]) for label in instances} == {
        (finger, length) for finger in tables.FINGER_WIDTHS for length in tables.LENGTHS}


@pytest.mark.parametrize("fingers", [1, 3])
def test_header_finger_count_divides_the_current(tmp_path, fingers):
    frame = pd.read_csv(SLICE, comment="#")
    small = frame[(frame["l_um"] == 0.13) & np.isin(frame["vds"].round(6), (0.52, 0.6))]
    path = tables.write(small, tmp_path / f"fingers_{fingers}.csv", "sg13_lv_nmos", "tt", fingers=fingers)
    assert path.read_text().split("\n", 1)[0].endswith(f" fingers={fingers}")
    table = tables.Table.read(path)
    for finger in tables.FINGER_WIDTHS:
        row = small[(small["finger_um"] == finger) & (small["vsb"] == 0.2) & np.isclose(small["vds"], 0.6)
                    & np.isclose(small["vgs"], 0.45)]
        assert len(row) == 1
        point = table.at_vgs(0.45, temp=27, length=0.13, vds=0.6, vsb=0.2, finger=finger)
        assert point.id_w == pytest.approx(row["ids"].iloc[0] / (finger * fingers), rel=1e-9, abs=0)
    assert table.fingers == fingers


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(tables.TableError, match="nokit"):
        tables.build(tmp_path, kit="nokit")
    with pytest.raises(tables.TableError, match="nokit"):
        tables.simulate("sg13_lv_nmos", "tt", tmp_path / "run", kit="nokit")
    spec = tmp_path / "nokit.toml"
    spec.write_text('[block]\nname = "shmixer"\nkit = "nokit"\n')
    assert cli.main(["--spec", str(spec), "tables", "--to", str(tmp_path / "tables")]) == 2
    assert not (tmp_path / "tables").exists()


def test_unknown_corner_or_device_fails(tmp_path):
    with pytest.raises(tables.TableError, match="corner"):
        tables.simulate("sg13_lv_nmos", "typical", tmp_path / "run")
    with pytest.raises(tables.TableError, match="device"):
        tables.simulate("sg13_hv_nmos", "tt", tmp_path / "run")


def test_two_point_axis_blends_along_the_chord():
    # values 2 and 10 at 1 and 3, a quarter of the way along
    indices, matrix = tables.hermite(np.array([1.0, 3.0]), 0)
    weights = tables.hermite_basis(0.25) @ matrix
    assert weights @ np.array([2.0, 10.0])[indices] == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_built_corners_order_the_current(device):
    """ss below tt below ff, and sf and fs each slow for the device type its first letter names."""
    bias = {"temp": 27, "length": 0.13, "vds": 0.6, "vsb": 0.0, "finger": 2.0}
    current = {corner: built(device, corner).at_vgs(0.6, **bias).id_w for corner in tables.CORNERS}
    assert current["ss"] < current["tt"] < current["ff"]
    slow, fast = ("sf", "fs") if device.endswith("nmos") else ("fs", "sf")
    assert current[slow] < current["tt"] < current[fast]


@pytest.mark.parametrize("device", tables.DEVICES)
def test_built_threshold_falls_with_temperature_and_rises_with_body_bias(device):
    table = built(device, "tt")
    bias = {"length": 0.5, "vds": 0.6, "finger": 5.0}
    cold, hot = (table.at_vgs(0.6, temp=temp, vsb=0.0, **bias).vth for temp in (-40, 125))
    assert cold > hot
    assert table.at_vgs(0.6, temp=27, vsb=0.4, **bias).vth > table.at_vgs(0.6, temp=27, vsb=0.0, **bias).vth
    assert table.fingers == tables.FINGERS and tuple(table.axes[0]) == tables.FINGER_WIDTHS
    assert tuple(table.axes[1]) == tables.LENGTHS and tuple(table.axes[2]) == tables.TEMPERATURES


def test_built_temperature_between_grid_points_is_interpolated():
    table = built("sg13_lv_nmos", "tt")
    bias = {"length": 0.13, "vds": 0.6, "vsb": 0.0, "finger": 2.0}
    low, high = tables.TEMPERATURES[-2:]
    at = {temp: table.at_vgs(0.6, temp=temp, **bias).id_w for temp in (low, (low + high) / 2, high)}
    assert min(at[low], at[high]) < at[(low + high) / 2] < max(at[low], at[high])
    for temp in (125.001, -40.001):
        with pytest.raises(tables.TableError):
            table.at_vgs(0.6, temp=temp, **bias)


# the points of the review's finding 32, sg13_lv_nmos at ss with 2 um fingers
NAMED = ({"temp": 60.0, "vgs": 0.373, "vds": 0.866, "vsb": 0.1, "length": 0.13, "finger": 2.0},
         {"temp": -10.0, "vgs": 0.367, "vds": 0.664, "vsb": 0.3, "length": 0.5, "finger": 2.0})
DRAWN = 40
DRAWN_CORNERS = ("tt", "ss", "ff")
# Gate voltages start this far below each point's threshold. Half the points reach only a little above it,
# where the mixer's quad sits, and the others reach near the table's top.
BELOW_THRESHOLD = 0.15
ABOVE_THRESHOLD = 0.1
TOP_GATE = 1.3


def direct_op(device, corner, points, folder):
    """ID, gm and VTH of every point from one ngspice run, one instance with its own sources per point."""
    sign = -1 if device.endswith("pmos") else 1
    deck = [f"* direct .op of {device} at mos_{corner}", f".lib cornerMOSlv.lib mos_{corner}"]
    for index, point in enumerate(points):
        deck += [f"vg{index} g{index} 0 {sign * point['vgs']:.6f}", f"vd{index} d{index} 0 {sign * point['vds']:.6f}",
                 f"vb{index} b{index} 0 {-sign * point['vsb']:.6f}",
                 f"x{index} d{index} g{index} 0 b{index} {device} w={point['finger'] * tables.FINGERS:g}u "
                 f"l={point['length']:g}u ng={tables.FINGERS}"]
    deck += [".control", "set num_threads=1"]
    for temp in sorted({point["temp"] for point in points}):
        deck += [f"option temp={temp:g}", "op"]
        deck += [f"print{''.join(f' @n.x{index}.n{device}[{name}]' for name in ('ids', 'gm', 'vth'))}"
                 for index, point in enumerate(points) if point["temp"] == temp]
    deck += [".endc", ".end", ""]
    simulator.run("\n".join(deck), folder, [])
    found = simulator.printed(folder)
    missing = [index for index in range(len(points)) if f"@n.x{index}.n{device}[ids]" not in found]
    assert not missing, f"the direct .op printed nothing for points {missing}"
    return [{name: abs(found[f"@n.x{index}.n{device}[{name}]"]) for name in ("ids", "gm", "vth")}
            for index in range(len(points))]


def draw(device, corner, folder):
    """Points between the grid temperatures, each gate from below its own threshold, the threshold from a first .op."""
    rng = np.random.default_rng([32, tables.DEVICES.index(device), DRAWN_CORNERS.index(corner)])
    grid = np.array(tables.TEMPERATURES, dtype=float)
    points = []
    while len(points) < DRAWN:
        temp = round(float(rng.uniform(grid[0], grid[-1])), 1)
        point = {"temp": temp, "vgs": 0.5, "vds": round(float(rng.uniform(0.04, 1.3)), 3),
                 "vsb": round(float(rng.uniform(0.0, 0.6)), 3), "length": float(rng.choice(tables.LENGTHS)),
                 "finger": float(rng.choice(tables.FINGER_WIDTHS)), "share": float(rng.uniform())}
        if np.abs(grid - temp).min() >= 1.0:
            points.append(point)
    thresholds = direct_op(device, corner, points, folder / "threshold")
    for index, (point, found) in enumerate(zip(points, thresholds)):
        low = found["vth"] - BELOW_THRESHOLD
        high = found["vth"] + ABOVE_THRESHOLD if index % 2 else TOP_GATE
        point["vgs"] = round(low + point.pop("share") * (high - low), 4)
        point["vth"] = found["vth"]
    return points


@pytest.mark.parametrize("corner", DRAWN_CORNERS)
@pytest.mark.parametrize("device", tables.DEVICES)
def test_built_lookup_between_grid_points_against_direct_op(device, corner, tmp_path):
    table = built(device, corner)
    points = draw(device, corner, tmp_path)
    assert sum(point["vgs"] < point["vth"] for point in points) >= DRAWN // 5
    if (device, corner) == ("sg13_lv_nmos", "ss"):
        points = [dict(point) for point in NAMED] + points
    grid = np.array(tables.TEMPERATURES, dtype=float)
    assert all(np.abs(grid - point["temp"]).min() >= 1.0 for point in points)
    errors = []
    for point, found in zip(points, direct_op(device, corner, points, tmp_path / "op")):
        looked = table.at_vgs(point["vgs"], point["temp"], point["length"], point["vds"], point["vsb"],
                              finger=point["finger"])
        errors.append((looked.id_w * point["finger"] * tables.FINGERS / found["ids"] - 1,
                       looked.gmid * found["ids"] / found["gm"] - 1, point))
    worst_current = max(errors, key=lambda error: abs(error[0]))
    worst_gmid = max(errors, key=lambda error: abs(error[1]))
    assert abs(worst_current[0]) <= 0.05, f"ID/W off by {worst_current[0]:+.1%} at {worst_current[2]}"
    assert abs(worst_gmid[1]) <= 0.03, f"gm/ID off by {worst_gmid[1]:+.1%} at {worst_gmid[2]}"
