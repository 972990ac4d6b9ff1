import copy
import json

import pytest

from mesabias import trim, trim_report
from mesabias.trim_report import SPARE_K, SPARE_R1
from test_iref import ROOT, SIZING, patched

COMMITTED = ROOT / "doc" / "iref_trim.json"


def table(r1_code=31, k_code=15):
    return {corner.name: {name: {"code": trim.word(k_code, r1_code), "k_code": k_code, "r1_code": r1_code}
                          for name in trim_report.DIES}
            for corner in trim_report.conditions()}


def with_codes(changes):
    found = table()
    for (name, die_name), (k_code, r1_code) in changes.items():
        found[name][die_name] = {"code": trim.word(k_code, r1_code), "k_code": k_code, "r1_code": r1_code}
    return found


def test_spare_from_either_end():
    assert [trim_report.spare(code, 6) for code in (0, 1, 31, 32, 62, 63)] == [0, 1, 31, 31, 1, 0]
    assert [trim_report.spare(code, 5) for code in (0, 15, 16, 31)] == [0, 15, 15, 0]


# limits at both ends of each range
@pytest.mark.parametrize("r1_code, met", [
    (SPARE_R1, True), (SPARE_R1 - 1, False), (63 - SPARE_R1, True), (64 - SPARE_R1, False),
])
def test_r1_spare_just_inside_and_past(r1_code, met):
    found = trim_report.spare_range(with_codes({("ff", "plus"): (15, r1_code)}))
    assert found["least"]["r1"]["met"] is met and found["met"] is met
    assert found["least"]["r1"]["at"] == ["ff plus"]
    assert found["least"]["k"]["met"]


@pytest.mark.parametrize("k_code, met", [
    (SPARE_K, True), (SPARE_K - 1, False), (31 - SPARE_K, True), (32 - SPARE_K, False),
])
def test_k_spare_just_inside_and_past(k_code, met):
    found = trim_report.spare_range(with_codes({("ss", "minus"): (k_code, 31)}))
    assert found["least"]["k"]["met"] is met and found["met"] is met
    assert found["least"]["k"]["at"] == ["ss minus"]
    assert found["least"]["r1"]["met"]


# the least spare and its place, in both orders
def test_least_r1_spare_in_either_order():
    first = trim_report.spare_range(with_codes({("ss", "minus"): (15, 59), ("ff", "plus"): (15, 6)}))
    second = trim_report.spare_range(with_codes({("ss", "minus"): (15, 6), ("ff", "plus"): (15, 59)}))
    assert first["least"]["r1"] == {"spare": 4, "at": ["ss minus"], "limit": SPARE_R1, "met": True}
    assert second["least"]["r1"] == {"spare": 4, "at": ["ff plus"], "limit": SPARE_R1, "met": True}


def test_least_k_spare_in_either_order():
    first = trim_report.spare_range(with_codes({("tt", "plus"): (2, 31), ("ff_wcs", "minus"): (28, 31)}))
    second = trim_report.spare_range(with_codes({("tt", "plus"): (28, 31), ("ff_wcs", "minus"): (2, 31)}))
    assert first["least"]["k"]["spare"] == second["least"]["k"]["spare"] == 2
    assert first["least"]["k"]["at"] == ["tt plus"] and second["least"]["k"]["at"] == ["ff_wcs minus"]


def test_every_case_at_the_least_is_named():
    found = trim_report.spare_range(with_codes({("sf", "nominal"): (15, 60), ("fs", "minus"): (15, 3)}))
    assert found["least"]["r1"]["at"] == ["sf nominal", "fs minus"]


# missing and garbled tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no coverage table"):
        trim_report.spare_range_of(tmp_path / "iref_trim.json")


@pytest.mark.parametrize("text", ["", "{\"coverage\": {\"tt\": ", "[]", "{\"kopt\": {}}"])
def test_unreadable_file_fails(tmp_path, text):
    path = tmp_path / "iref_trim.json"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim_report.spare_range_of(path)


def garbled(change):
    found = table()
    change(found)
    return found


@pytest.mark.parametrize("change, message", [
    (lambda found: found["ff"]["plus"].pop("r1_code"), "ff plus has no r1_code"),
    (lambda found: found["ss"]["minus"].pop("k_code"), "ss minus has no k_code"),
    (lambda found: found["ff"]["plus"].update(r1_code=64, code=trim.word(15, 64)), "r1_code 64, outside"),
    (lambda found: found["ff"]["plus"].update(r1_code=-1), "r1_code -1, outside"),
    (lambda found: found["ss"]["minus"].update(k_code=32, code=trim.word(32, 31)), "k_code 32, outside"),
    (lambda found: found["tt"]["nominal"].update(r1_code=31.0), "not a code"),
    (lambda found: found["tt"]["nominal"].update(k_code="15"), "not a code"),
    (lambda found: found["tt"]["nominal"].update(code=0), "not the word"),
    (lambda found: found["ss_bcs"].pop("minus"), "lacks ss_bcs minus"),
    (lambda found: found.pop("fs"), "lacks fs nominal, fs plus, fs minus"),
    (lambda found: found.update(ss_wcs=copy.deepcopy(found["ss"])), "unknown conditions ss_wcs"),
    (lambda found: found["sf"].update(plus=None), "sf plus is None"),
])
def test_garbled_table_fails(change, message):
    with pytest.raises(trim.TrimError, match=message):
        trim_report.spare_range(garbled(change))


def test_committed_table_is_read_as_made():
    found = trim_report.spare_range_of(COMMITTED)
    assert found["least"]["r1"]["spare"] == 3 and found["least"]["r1"]["at"] == ["ff plus"]
    assert found["cases"]["ff"]["plus"] == {"r1": 3, "k": 7}
    assert found["cases"]["ss"]["minus"] == {"r1": 4, "k": 7}


def test_unchanged_design_keeps_the_spare_range():
    assert trim_report.spare_range_of(COMMITTED)["met"]


def test_fixed_part_of_r1_two_units_short_fails_the_spare_range(tmp_path):
    netlist = patched(tmp_path, ROOT / "tests" / "cases" / "r1_fixed_40_units.patch")
    assert netlist.read_text().count("\nXRF[") == 40

    found = trim_report.coverage(tmp_path / "runs", SIZING["chosen"]["offsets"], 2, netlist)
    spares = trim_report.spare_range(json.loads(json.dumps(found)))
    assert not spares["met"]

    # the short R1 fails where the design keeps its limit
    assert spares["cases"]["ff"]["plus"]["r1"] < SPARE_R1
    assert trim_report.spare_range_of(COMMITTED)["cases"]["ff"]["plus"]["r1"] >= SPARE_R1


# the command on a saved table
def run_command(monkeypatch, path):
    monkeypatch.setattr("sys.argv", ["trim_report", "--spare", str(path)])
    return trim_report.main()


def test_command_exit_status(tmp_path, monkeypatch, capsys):
    path = tmp_path / "iref_trim.json"
    path.write_text(json.dumps({"coverage": table()}))
    assert run_command(monkeypatch, path) == 0
    path.write_text(json.dumps({"coverage": with_codes({("ff", "plus"): (15, SPARE_R1 - 1)})}))
    assert run_command(monkeypatch, path) == 1
    assert "misses the spare-range limit" in capsys.readouterr().out
    assert run_command(monkeypatch, tmp_path / "absent.json") == 1
    assert "no coverage table" in capsys.readouterr().err
