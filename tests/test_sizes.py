import copy
import json
from pathlib import Path

import pytest

from aalsize.mixer import sizes as record

SECOND = Path(__file__).resolve().parent / "cases" / "shmixer_sizes_second.json"


@pytest.fixture
def devices():
    return copy.deepcopy(json.loads(SECOND.read_text())["devices"])


def changed(devices, entry, **fields):
    devices[entry] = {**devices[entry], **fields}
    return devices


def test_second_record_reads_back(devices):
    checked = record.read(SECOND)
    assert set(checked) == set(record.ENTRIES)
    assert checked["quad"] == {"w": 8.0, "l": 0.13, "ng": 4}
    assert isinstance(checked["le"]["nr_r"], int)


def test_sizes_are_kept_to_whole_nanometres(devices):
    checked = record.check(changed(devices, "load", l=10.0004))
    assert checked["load"]["l"] == 10.0


@pytest.mark.parametrize("entry, fields", [
    ("quad", {"w": 40.0, "ng": 4}),
    ("quad", {"w": 0.6, "ng": 4}),
    ("bleeder", {"l": 0.13}),
    ("rf", {"l": 10.0}),
    ("rf", {"w": 100.0, "ng": 100}),
    ("quad", {"w": 1.0, "ng": 1}),
    ("load", {"w": 0.5}),
    ("if_cap", {"l": 1.14}),
    ("lo_coupling", {"w": 1000.0}),
])
def test_sizes_at_a_limit_pass(devices, entry, fields):
    assert record.check(changed(devices, entry, **fields))[entry] == {**devices[entry], **fields}


@pytest.mark.parametrize("entry, fields, key, says", [
    ("quad", {"w": 40.1, "ng": 4}, "quad.w over quad.ng", "10.025 um a finger"),
    ("quad", {"w": 0.59, "ng": 4}, "quad.w over quad.ng", "0.1475 um a finger"),
    ("bleeder", {"l": 0.129}, "bleeder.l", "0.129 um"),
    ("rf", {"l": 10.001}, "rf.l", "10.001 um"),
    ("rf", {"ng": 0}, "rf.ng", "outside 1 to 100"),
    ("rf", {"w": 101.0, "ng": 101}, "rf.ng", "outside 1 to 100"),
    ("load", {"w": 0.499}, "load.w", "below 0.5 um"),
    ("rf_bias", {"l": 0.499}, "rf_bias.l", "below 0.5 um"),
    ("if_cap", {"l": 1.139}, "if_cap.l", "below 1.14 um"),
    ("rf_coupling", {"w": 1.139}, "rf_coupling.w", "below 1.14 um"),
    ("lo_coupling", {"w": 1000.001}, "lo_coupling.w", "outside 0 to 1000 um"),
    ("lo_termination", {"l": 0.0}, "lo_termination.l", "outside 0 to 1000 um"),
    ("bleeder", {"ng": 2.5}, "bleeder.ng", "not a whole number"),
    ("le", {"nr_r": 7.5}, "le.nr_r", "not a whole number"),
])
def test_sizes_just_past_a_limit_fail(devices, entry, fields, key, says):
    with pytest.raises(record.SizesError) as raised:
        record.check(changed(devices, entry, **fields))
    assert key in str(raised.value) and says in str(raised.value)


def test_missing_entry_fails(devices):
    del devices["bleeder"]
    with pytest.raises(record.SizesError, match="the entry bleeder is missing"):
        record.check(devices)


def test_missing_field_fails(devices):
    del devices["rf_bias"]["l"]
    with pytest.raises(record.SizesError, match=r"rf_bias\.l is missing"):
        record.check(devices)


def test_unknown_field_fails(devices):
    with pytest.raises(record.SizesError, match=r"load\.ng is not a field of rppd"):
        record.check(changed(devices, "load", ng=2))


@pytest.mark.parametrize("value", ["10", True, None, float("nan"), float("inf"), [10.0]])
def test_bad_type_fails(devices, value):
    with pytest.raises(record.SizesError, match=r"quad\.w is .*not a finite number"):
        record.check(changed(devices, "quad", w=value))


def test_entry_that_is_no_table_fails(devices):
    devices["tank_cap"] = 11.5
    with pytest.raises(record.SizesError, match="tank_cap is not a table"):
        record.check(devices)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(record.SizesError, match=f"no sizes at {path}"):
        record.read(path)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"devices": {"quad": {"w": 10.0,')
    with pytest.raises(record.SizesError, match=str(path)):
        record.read(path)


def test_file_without_devices_fails(tmp_path):
    path = tmp_path / "bare.json"
    path.write_text('{"quad": {"w": 10.0, "l": 0.13, "ng": 4}}')
    with pytest.raises(record.SizesError, match="no devices table"):
        record.read(path)


def test_write_then_read(tmp_path, devices):
    path = record.write(devices, tmp_path / "sizes" / "shmixer.json", generator="test")
    written = json.loads(path.read_text())
    assert written["generated_by"] == "test"
    assert record.read(path) == record.check(devices)


def test_write_leaves_nothing_on_a_bad_record(tmp_path, devices):
    path = tmp_path / "sizes" / "shmixer.json"
    with pytest.raises(record.SizesError, match=r"quad\.l"):
        record.write(changed(devices, "quad", l=0.1), path)
    assert not path.exists() and not path.parent.exists()


def test_write_keeps_the_old_record_on_a_bad_one(tmp_path, devices):
    path = record.write(devices, tmp_path / "shmixer.json")
    before = path.read_text()
    with pytest.raises(record.SizesError, match="bleeder"):
        record.write({name: entry for name, entry in devices.items() if name != "bleeder"}, path)
    assert path.read_text() == before
