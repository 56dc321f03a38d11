"""Enrolment file tests."""

import json
from pathlib import Path

import pytest

from akaveil import enrolment
from akaveil.enrolment import EnrolmentError, Entry

GENERATOR = "make enroll (benches/macro.py --enroll)"
FINGERPRINT = {"vm1_r0_c0": 210.1234, "vm1_r7_c7": 220.5, "vm1_r15_c15": 199.875, "vvdd_c0": 451.25, "vnw": 331.0625, "vpw": 362.5}
CASES = Path(__file__).resolve().parent / "cases"
MARGINS = [0.25 * (index % 9 - 4) for index in range(256)]
TYPICAL = {"margins_mv": MARGINS, "noise_mv": 0.28}


def entries():
    return {
        2: Entry(key="f" * 60 + "0a1b", fingerprint_mv=dict(FINGERPRINT, vvdd_c0=449.5), corner="tt", **TYPICAL),
        1: Entry(key="0123456789abcdef" * 4, fingerprint_mv=dict(FINGERPRINT), corner="tt", **TYPICAL),
    }


def document(key="0123456789abcdef" * 4, fingerprint=None):
    return {
        "generated_by": GENERATOR,
        "seeds": {"1": {"corner": "tt", "fingerprint_mv": fingerprint or dict(FINGERPRINT), "key": key, **TYPICAL}},
    }


def test_round_trip(tmp_path):
    print("write then load two seeds")
    path = tmp_path / "enrolment.json"
    enrolment.write(path, entries(), GENERATOR)
    loaded = enrolment.load(path)
    assert loaded.generated_by == GENERATOR
    assert loaded.seeds == {1: entries()[1], 2: entries()[2]}
    assert enrolment.key_for(loaded, 1) == "0123456789abcdef" * 4
    assert enrolment.key_for(loaded, "2") == "f" * 60 + "0a1b"

    # Check the layout is stable
    text = path.read_text()
    assert text.startswith('{\n  "generated_by": ')
    assert text.index('"1"') < text.index('"2"')
    mtime = path.stat().st_mtime_ns
    enrolment.write(path, dict(reversed(list(entries().items()))), GENERATOR)
    assert path.read_text() == text
    assert path.stat().st_mtime_ns == mtime
    print(text)


def test_missing_seed_names_it(tmp_path):
    print("seed 3 is not enrolled")
    path = tmp_path / "enrolment.json"
    enrolment.write(path, entries(), GENERATOR)
    with pytest.raises(EnrolmentError, match="seed 3 has no enrolled key"):
        enrolment.key_for(enrolment.load(path), 3)


def test_missing_file_raises(tmp_path):
    print("missing enrolment file")
    with pytest.raises(EnrolmentError, match="missing"):
        enrolment.load(tmp_path / "absent.json")


def test_garbled_json_raises(tmp_path):
    print("garbled JSON")
    path = tmp_path / "enrolment.json"
    path.write_text('{"generated_by": "make enroll", "seeds": {"1": {"key": ')
    with pytest.raises(EnrolmentError, match="not valid JSON"):
        enrolment.load(path)


def test_short_key_raises(tmp_path):
    print("key of 63 hex digits")
    path = tmp_path / "enrolment.json"
    path.write_text(json.dumps(document(key="0" * 63)))
    with pytest.raises(EnrolmentError, match="64 hex digits"):
        enrolment.load(path)


def test_fingerprint_missing_value_raises(tmp_path):
    print("fingerprint without vvdd_c0")
    path = tmp_path / "enrolment.json"
    partial = dict(FINGERPRINT)
    del partial["vvdd_c0"]
    path.write_text(json.dumps(document(fingerprint=partial)))
    with pytest.raises(EnrolmentError, match="vvdd_c0"):
        enrolment.load(path)


def test_fingerprint_without_vnw_raises(tmp_path):
    print("fingerprint without vnw, as enrolled before the n-well rail")
    path = tmp_path / "enrolment.json"
    partial = dict(FINGERPRINT)
    del partial["vnw"]
    path.write_text(json.dumps(document(fingerprint=partial)))
    with pytest.raises(EnrolmentError, match="has no vnw; run make enroll"):
        enrolment.load(path)
    with pytest.raises(EnrolmentError, match="seed 1 has no margins_mv, noise_mv; run make enroll"):
        enrolment.load(CASES / "enrolled_keys_without_vnw.json")


def test_typical_margins_checked(tmp_path):
    print("typical margins missing, short, or not numbers, and noise not positive")
    path = tmp_path / "enrolment.json"
    for field, value, message in (("margins_mv", MARGINS[:255], "must be 256 numbers"),
                                  ("margins_mv", MARGINS[:255] + ["0.1"], "must be 256 numbers"),
                                  ("margins_mv", MARGINS[:255] + [float("nan")], "must be 256 numbers"),
                                  ("noise_mv", 0.0, "noise_mv of seed 1 is not a positive number"),
                                  ("noise_mv", True, "noise_mv of seed 1 is not a positive number")):
        case = document()
        case["seeds"]["1"][field] = value
        path.write_text(json.dumps(case))
        with pytest.raises(EnrolmentError, match=message):
            enrolment.load(path)
    case = document()
    del case["seeds"]["1"]["noise_mv"]
    path.write_text(json.dumps(case))
    with pytest.raises(EnrolmentError, match="seed 1 has no noise_mv; run make enroll"):
        enrolment.load(path)


def test_fingerprint_unknown_value_raises(tmp_path):
    print("fingerprint with a value the bench does not print")
    path = tmp_path / "enrolment.json"
    path.write_text(json.dumps(document(fingerprint=dict(FINGERPRINT, vnw_c0=331.0))))
    with pytest.raises(EnrolmentError, match="unknown values vnw_c0"):
        enrolment.load(path)


def test_write_refuses_fingerprint_without_vnw(tmp_path):
    print("write with a fingerprint that lacks vnw leaves no file")
    path = tmp_path / "enrolment.json"
    partial = dict(FINGERPRINT)
    del partial["vnw"]
    with pytest.raises(EnrolmentError, match="vnw"):
        enrolment.write(path, {1: Entry(key="0" * 64, fingerprint_mv=partial, corner="tt", **TYPICAL)}, GENERATOR)
    assert not path.exists()


def test_generator_must_come_first(tmp_path):
    print("seeds written before generated_by")
    path = tmp_path / "enrolment.json"
    entry = document()
    path.write_text(json.dumps({"seeds": entry["seeds"], "generated_by": GENERATOR}))
    with pytest.raises(EnrolmentError, match="generated_by"):
        enrolment.load(path)


def test_write_refuses_bad_entry(tmp_path):
    print("write with a 63-digit key leaves no file")
    path = tmp_path / "enrolment.json"
    bad = {1: Entry(key="0" * 63, fingerprint_mv=dict(FINGERPRINT), corner="tt", **TYPICAL)}
    with pytest.raises(EnrolmentError, match="64 hex digits"):
        enrolment.write(path, bad, GENERATOR)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []
