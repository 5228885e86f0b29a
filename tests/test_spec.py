import hashlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

from aalsize import __main__ as cli, spec as specification, tables
from aalsize.mixer import goals

DEFAULT = specification.DEFAULT


def edited(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_both_specifications_load():
    for name in ("shmixer.toml", "shmixer_narrow.toml"):
        spec = specification.load(DEFAULT.with_name(name))
        assert spec["identity"]["path"] == f"specs/{name}"


def test_identity_is_the_digest_of_the_text(tmp_path):
    spec = specification.load()
    assert spec["identity"]["sha256"] == hashlib.sha256(DEFAULT.read_bytes()).hexdigest()
    # one character more is another version
    path = tmp_path / "shmixer.toml"
    path.write_text(DEFAULT.read_text() + "\n")
    again = specification.load(path)
    assert again["identity"]["sha256"] != spec["identity"]["sha256"]
    assert again["identity"]["path"] == str(path.resolve())
    assert specification.sizes_name(again) == "shmixer.json"


@pytest.mark.parametrize("old, new, says", [
    ("cg_db = {", "cg_gain_db = {", "targets.cg_gain_db"),
    ('about = "', 'owner = "nobody"\nabout = "', "block.owner"),
    ("vdd_typ = 1.2", "vdd_typ = 1.2\nvdd_nom = 1.2", "supply.vdd_nom"),
    ("lo_dbm = 0.0", "lo_dbm = 0.0\nlo_phase_deg = 90.0", "plan.lo_phase_deg"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { min = 3.0, margin = 1.0, unit = \"dB\" }",
     "targets.cg_db.unit"),
    ("[targets]", "[limits]\ncg_db = 3.0\n\n[targets]", "[limits]"),
])
def test_unknown_key_or_section_is_named(tmp_path, old, new, says):
    with pytest.raises(specification.SpecError, match=f"unknown .*{re.escape(says)}"):
        specification.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, says", [
    ('name = "shmixer"', "name = 7", "block.name"),
    ("vdd_min = 1.08", 'vdd_min = "1.08"', "supply.vdd_min"),
    ("temp_max = 125", "temp_max = true", "supply.temp_max"),
    ("f_lo_hz = 1.2e9", 'f_lo_hz = "1.2 GHz"', "plan.f_lo_hz"),
    ("idd_ma = { max = 4.0, margin = 0.4 }", 'idd_ma = { max = "4 mA", margin = 0.4 }', "targets.idd_ma.max"),
    ("idd_ma = { max = 4.0, margin = 0.4 }", "idd_ma = 4.0", "targets.idd_ma"),
    ("vdd_max = 1.32\n", "", "supply.vdd_max is missing"),
    ('kit = "ihp-sg13g2"\n', "", "block.kit is missing"),
    ("area_um2 = { max = 300000.0, margin = 30000.0 }\n", "", "targets.area_um2 is missing"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { min = 3.0, max = 9.0, margin = 1.0 }", "one limit"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { min = 3.0 }", "targets.cg_db.margin is missing"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { max = 3.0, margin = 1.0 }", "cg_db takes a min limit, not a max"),
    ("idd_ma = { max = 4.0, margin = 0.4 }", "idd_ma = { min = 4.0, margin = 0.4 }",
     "idd_ma takes a max limit, not a min"),
])
def test_wrong_missing_or_doubled_entry_is_named(tmp_path, old, new, says):
    with pytest.raises(specification.SpecError, match=says):
        specification.load(edited(tmp_path, old, new))


def test_margin_below_zero_fails_and_zero_passes(tmp_path):
    with pytest.raises(specification.SpecError, match="below zero"):
        specification.load(edited(tmp_path, "idd_ma = { max = 4.0, margin = 0.4 }",
                                  "idd_ma = { max = 4.0, margin = -0.001 }"))
    assert specification.load(edited(tmp_path, "idd_ma = { max = 4.0, margin = 0.4 }",
                                     "idd_ma = { max = 4.0, margin = 0 }"))["targets"]["idd_ma"]["margin"] == 0


def test_block_without_a_kit_or_another_kit_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('[block]\nname = "shmixer"\n')
    with pytest.raises(specification.SpecError, match="block.kit"):
        specification.load(path)
    with pytest.raises(specification.SpecError, match="nokit"):
        specification.load(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(specification.SpecError, match="no specification"):
        specification.load(tmp_path / "absent.toml")
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"[block]\nname = \"\xff\"\n")
    with pytest.raises(specification.SpecError, match=str(path)):
        specification.load(path)


def test_misspelt_target_sizes_nothing(tmp_path, capsys):
    path = edited(tmp_path, "cg_db = {", "cg_gain_db = {")
    assert cli.main(["--spec", str(path), "size", "--to", str(tmp_path / "sizes"), "--no-steer"]) == 2
    assert "targets.cg_gain_db" in capsys.readouterr().err
    assert not (tmp_path / "sizes").exists()


def test_template_renderer_imports_no_mixer_module():
    found = subprocess.run([sys.executable, "-c", "import sys, aalsize.netlist; "
                            "print(sorted(name for name in sys.modules if name.startswith('aalsize')))"],
                           capture_output=True, text=True, check=True).stdout
    assert "aalsize.mixer" not in found and "aalsize.netlist" in found
    for module in ("aalsize.mixer.sizes", "aalsize.spiral", "aalsize.mixer.netlist"):
        subprocess.run([sys.executable, "-c", f"import {module}"], check=True)


@pytest.mark.parametrize("key, value", [
    ("vdd_min", 0), ("vdd_min", -1.08), ("vdd_min", 1.25), ("vdd_typ", 0), ("vdd_typ", -1.2), ("vdd_typ", 1.4),
    ("vdd_max", 0), ("vdd_max", -1.32), ("vdd_max", 1.1), ("temp_min", -300), ("temp_min", 30),
    ("temp_typ", -50), ("temp_typ", 130), ("temp_max", 0), ("temp_max", -10),
    ("f_lo_hz", 0), ("f_lo_hz", -1.2e9), ("f_lo_hz", 2.41e9), ("f_rf_hz", 0), ("f_rf_hz", -2.41e9),
    ("f_rf_hz", 1.2e9), ("f_if_hz", 0), ("f_if_hz", -10e6), ("f_if_hz", 2.41e9), ("lo_dbm", -40.0),
    ("rf_dbm", 0.0), ("rf_dbm", 10.0), ("source_ohm", 0), ("source_ohm", -50.0), ("if_load_ohm", 0),
    ("if_load_ohm", -2000.0),
])
def test_zero_negative_or_reversed_value_is_refused_by_its_key(tmp_path, key, value):
    text = DEFAULT.read_text()
    line = re.search(rf"^{key} = .*$", text, re.M).group(0)
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(line, f"{key} = {value!r}", 1))
    with pytest.raises(specification.SpecError, match=rf"\.{key} "):
        specification.load(path)


@pytest.mark.parametrize("section, key, value", [
    ("supply", "temp_min", 0), ("supply", "temp_min", -10), ("supply", "temp_typ", 0), ("plan", "lo_dbm", 0.0),
    ("plan", "lo_dbm", -10.0), ("plan", "rf_dbm", -0.5)])
def test_zero_or_negative_level_is_taken(tmp_path, section, key, value):
    text = DEFAULT.read_text()
    line = re.search(rf"^{key} = .*$", text, re.M).group(0)
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(line, f"{key} = {value!r}", 1))
    assert specification.load(path)[section][key] == value


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_is_named(tmp_path, value):
    with pytest.raises(specification.SpecError, match="plan.if_load_ohm"):
        specification.load(edited(tmp_path, "if_load_ohm = 2000.0", f"if_load_ohm = {value}"))


def test_zero_if_load_stops_the_sizing_by_its_key(tmp_path, capsys):
    path = edited(tmp_path, "if_load_ohm = 2000.0", "if_load_ohm = 0")
    assert cli.main(["--spec", str(path), "size", "--to", str(tmp_path / "sizes"), "--no-steer"]) == 2
    error = capsys.readouterr().err
    assert "plan.if_load_ohm is 0" in error and "f_rf" not in error


@pytest.mark.parametrize("key", ["twotone_hz", "twotone_dbm"])
def test_missing_two_tone_key_is_named(tmp_path, key):
    text = DEFAULT.read_text()
    line = re.search(rf"^{key} = .*\n", text, re.M).group(0)
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(line, "", 1))
    with pytest.raises(specification.SpecError, match=f"plan.{key} is missing"):
        specification.load(path)


@pytest.mark.parametrize("key, value", [
    ("twotone_hz", "2.4095e9"), ("twotone_hz", "[2.4095e9]"), ("twotone_hz", "[2.4095e9, 2.4105e9, 2.4115e9]"),
    ("twotone_hz", '[2.4095e9, "2.4105 GHz"]'), ("twotone_hz", "[nan, 2.4105e9]"), ("twotone_hz", "[2.4095e9, inf]"),
    ("twotone_hz", "[true, 2.4105e9]"), ("twotone_hz", "[]"), ("twotone_dbm", '"-25 dBm"'), ("twotone_dbm", "nan"),
    ("twotone_dbm", "[-25.0, -25.0]"),
])
def test_garbled_two_tone_value_is_named(tmp_path, key, value):
    text = DEFAULT.read_text()
    line = re.search(rf"^{key} = .*$", text, re.M).group(0)
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(line, f"{key} = {value}", 1))
    with pytest.raises(specification.SpecError, match=f"plan.{key} is .*, not a "):
        specification.load(path)


def two_tone(tmp_path, tones=None, power=None, f_lo=None):
    text = DEFAULT.read_text()
    if tones is not None:
        text = text.replace("twotone_hz = [2.4095e9, 2.4105e9]", f"twotone_hz = [{tones[0]!r}, {tones[1]!r}]", 1)
    if power is not None:
        text = text.replace("twotone_dbm = -25.0", f"twotone_dbm = {power!r}", 1)
    path = tmp_path / "edited.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("refused, taken, says", [
    # each pair sits just past and just inside one check
    ((0.0, 2.0), (1.0, 2.0), "holds 0.0, not above zero"),
    ((-2.4095e9, 2.4105e9), (1.0, 2.0), "holds -2409500000.0, not above zero"),
    ((2409500000.5, 2.4105e9), (2409500001.0, 2.4105e9), "not a whole number of hertz"),
    ((2.4105e9, 2.4105e9), (2.4105e9, 2410501000.0), "twice"),
    ((2.4e9, 2400000003.0), (2400000002.0, 2400000003.0), "twice plan.f_lo_hz, which has no IF"),
    ((2.3995e9, 2.4005e9), (2.4005e9, 2.4006e9), "both sides"),
    ((2.40525e9, 2.4105e9), (2405251000.0, 2.4105e9), "lower third-order product at 0 Hz"),
])
def test_two_tone_plan_just_past_each_check_is_refused(tmp_path, refused, taken, says):
    with pytest.raises(specification.SpecError, match=f"plan.twotone_hz .*{says}"):
        specification.load(two_tone(tmp_path, tones=refused))
    assert specification.load(two_tone(tmp_path, tones=taken))["plan"]["twotone_hz"] == list(taken)


def test_two_tones_below_2_flo_are_taken(tmp_path):
    assert specification.load(two_tone(tmp_path, tones=(2.3905e9, 2.3895e9)))["plan"]["twotone_hz"] == [2.3905e9,
                                                                                                         2.3895e9]


def test_two_tone_power_at_the_lo_power_is_refused(tmp_path):
    with pytest.raises(specification.SpecError, match="plan.twotone_dbm is 0.0, not below plan.lo_dbm at 0.0"):
        specification.load(two_tone(tmp_path, power=0.0))
    assert specification.load(two_tone(tmp_path, power=-0.001))["plan"]["twotone_dbm"] == -0.001


def test_plan_refusal_reads_only_the_conversion_plan(tmp_path):
    # the benches hand plan_refusal the conversion plan alone, without the two tones
    plan = {key: value for key, value in specification.load()["plan"].items() if not key.startswith("twotone")}
    assert specification.plan_refusal(plan) is None
    assert "plan.rf_dbm" in specification.plan_refusal({**plan, "rf_dbm": 0.0})


CASES = Path(__file__).parent / "cases"


def test_key_given_twice_is_named_with_its_table():
    with pytest.raises(specification.SpecError, match=r"supply\.vdd_min is given twice, the second time at line 9"):
        specification.load(CASES / "spec_duplicate_key.toml")


@pytest.mark.parametrize("old, new, says", [
    ("[targets]", "[supply]\nvdd_min = 1.08\n\n[targets]", r"section \[supply\] is given twice"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { min = 3.0, min = 4.0, margin = 1.0 }",
     r"targets\.cg_db\.min is given twice"),
    ("cg_db = { min = 3.0, margin = 1.0 }", "cg_db = { min = 3.0, margin = 1.0 }\ncg_db = { min = 4.0, margin = 1.0 }",
     r"targets\.cg_db is given twice"),
])
def test_section_or_inline_key_given_twice_is_named(tmp_path, old, new, says):
    with pytest.raises(specification.SpecError, match=says):
        specification.load(edited(tmp_path, old, new))


def test_empty_file_says_it_is_empty(tmp_path):
    with pytest.raises(specification.SpecError, match="the file is empty"):
        specification.load(CASES / "spec_empty.toml")
    path = tmp_path / "comments.toml"
    path.write_text("# nothing but a comment\n\n")
    with pytest.raises(specification.SpecError, match="the file is empty"):
        specification.load(path)


def test_supply_current_below_the_bias_cell_sizes_nothing(tmp_path, capsys):
    case = CASES / "spec_idd_below_bias_room.toml"
    with pytest.raises(specification.SpecError, match="targets.idd_ma.max is 0.1 mA .* leaves the core no current"):
        specification.load(case)
    folder = tmp_path / "sizes"
    folder.mkdir()
    assert cli.main(["--spec", str(case), "size", "--tables", str(tables.FOLDER), "--to", str(folder),
                     "--no-steer"]) == 2
    assert "targets.idd_ma" in capsys.readouterr().err
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("refused, taken, core", [
    # the limit and the margin, each just past and just inside the bias cell's room
    ("{ max = 0.8, margin = 0.4 }", "{ max = 0.801, margin = 0.4 }", 0.001),
    ("{ max = 4.0, margin = 3.6 }", "{ max = 4.0, margin = 3.599 }", 0.001),
    ("{ max = 0.4, margin = 0 }", "{ max = 0.401, margin = 0 }", 0.001),
])
def test_supply_current_just_above_the_bias_cell_loads(tmp_path, refused, taken, core):
    row = "idd_ma = { max = 4.0, margin = 0.4 }"
    with pytest.raises(specification.SpecError, match="targets.idd_ma"):
        specification.load(edited(tmp_path, row, f"idd_ma = {refused}"))
    spec = specification.load(edited(tmp_path, row, f"idd_ma = {taken}"))
    assert goals.targets(spec)["current"] == pytest.approx(core)


@pytest.mark.parametrize("keys, value", [(("vdd_min", "vdd_typ", "vdd_max"), 1.2),
                                         (("temp_min", "temp_typ", "temp_max"), 27)])
def test_range_with_equal_ends_is_taken(tmp_path, keys, value):
    # min <= typ <= max: a fixed supply or temperature is a range of one point
    text = DEFAULT.read_text()
    for key in keys:
        text = re.sub(rf"^{key} = .*$", f"{key} = {value!r}", text, count=1, flags=re.M)
    path = tmp_path / "edited.toml"
    path.write_text(text)
    assert [specification.load(path)["supply"][key] for key in keys] == [value] * 3
