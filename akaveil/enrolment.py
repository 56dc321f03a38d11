"""Enrolled keys of the simulated dies."""

from __future__ import annotations

import json
import math
import os
import re
import tempfile
from collections.abc import Mapping
from dataclasses import dataclass

from akaveil.measure import FINGERPRINT_NAMES, KEY_BITS

_HEX_KEY = re.compile(r"[0-9a-fA-F]{64}")
_FINGERPRINT_DECIMALS = 4
_MARGIN_DECIMALS = 4
FIELDS = ("key", "fingerprint_mv", "corner", "margins_mv", "noise_mv")


class EnrolmentError(Exception):
    """An enrolment file or entry that cannot be used."""


@dataclass
class Entry:
    key: str
    fingerprint_mv: dict[str, float]
    corner: str
    margins_mv: list[float]
    noise_mv: float


@dataclass
class Enrolment:
    generated_by: str
    seeds: dict[int, Entry]


def _seed_number(seed) -> int:
    text = str(seed)
    if not text.isdigit() or int(text) < 1:
        raise EnrolmentError(f"seed {seed!r} is not a positive integer")
    return int(text)


def _entry(seed, fields, where: str) -> Entry:
    if not isinstance(fields, Mapping):
        raise EnrolmentError(f"{where}: seed {seed} is not an object")
    missing = [name for name in FIELDS if name not in fields]
    if missing:
        raise EnrolmentError(f"{where}: seed {seed} has no {', '.join(missing)}; run make enroll")

    # Check the key
    key = fields["key"]
    if not isinstance(key, str) or not _HEX_KEY.fullmatch(key):
        raise EnrolmentError(f"{where}: key of seed {seed} is not 64 hex digits: {key!r}")

    # Check the fingerprint
    values = fields["fingerprint_mv"]
    if not isinstance(values, Mapping):
        raise EnrolmentError(f"{where}: fingerprint_mv of seed {seed} is not an object")
    absent = [name for name in FINGERPRINT_NAMES if name not in values]
    if absent:
        raise EnrolmentError(
            f"{where}: fingerprint_mv of seed {seed} has no {', '.join(absent)}; run make enroll"
        )
    unknown = sorted(set(values) - set(FINGERPRINT_NAMES))
    if unknown:
        raise EnrolmentError(f"{where}: fingerprint_mv of seed {seed} has unknown values {', '.join(unknown)}")
    fingerprint = {}
    for name in FINGERPRINT_NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EnrolmentError(f"{where}: fingerprint_mv {name} of seed {seed} is not a number: {value!r}")
        fingerprint[name] = float(value)

    corner = fields["corner"]
    if not isinstance(corner, str) or not corner:
        raise EnrolmentError(f"{where}: corner of seed {seed} is not a name: {corner!r}")

    # Check the typical read's margins and noise
    margins = fields["margins_mv"]
    if (not isinstance(margins, list) or len(margins) != KEY_BITS
            or not all(_is_number(value) for value in margins)):
        raise EnrolmentError(f"{where}: margins_mv of seed {seed} must be {KEY_BITS} numbers; run make enroll")
    noise = fields["noise_mv"]
    if not _is_number(noise) or noise <= 0:
        raise EnrolmentError(f"{where}: noise_mv of seed {seed} is not a positive number: {noise!r}")
    return Entry(key=key.lower(), fingerprint_mv=fingerprint, corner=corner,
                 margins_mv=[float(value) for value in margins], noise_mv=float(noise))


def _is_number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load(path: str | os.PathLike) -> Enrolment:
    """Read and check an enrolment file."""
    try:
        with open(path, encoding="utf-8") as handle:
            document = json.load(handle)
    except FileNotFoundError:
        raise EnrolmentError(f"{path}: enrolment file is missing (run make enroll)") from None
    except json.JSONDecodeError as error:
        raise EnrolmentError(f"{path}: not valid JSON ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EnrolmentError(f"{path}: cannot read enrolment file ({error})") from None

    # Check the top level
    if not isinstance(document, dict) or not document:
        raise EnrolmentError(f"{path}: enrolment must be a non-empty JSON object")
    if next(iter(document)) != "generated_by":
        raise EnrolmentError(f"{path}: first key must be generated_by")
    generated_by = document["generated_by"]
    if not isinstance(generated_by, str) or not generated_by.strip():
        raise EnrolmentError(f"{path}: generated_by must name the generator")
    seeds = document.get("seeds")
    if not isinstance(seeds, dict):
        raise EnrolmentError(f"{path}: seeds must be an object")

    entries = {}
    for seed, fields in seeds.items():
        try:
            number = _seed_number(seed)
        except EnrolmentError as error:
            raise EnrolmentError(f"{path}: {error}") from None
        if number in entries:
            raise EnrolmentError(f"{path}: seed {number} is enrolled twice")
        entries[number] = _entry(seed, fields, str(path))
    return Enrolment(generated_by=generated_by, seeds=entries)


def entry_for(enrolment: Enrolment, seed) -> Entry:
    """The enrolled entry of one seed."""
    number = _seed_number(seed)
    if number not in enrolment.seeds:
        enrolled = ", ".join(str(known) for known in sorted(enrolment.seeds)) or "none"
        raise EnrolmentError(
            f"seed {number} has no enrolled key (enrolled seeds: {enrolled}); run make enroll"
        )
    return enrolment.seeds[number]


def key_for(enrolment: Enrolment, seed) -> str:
    """The enrolled key of one seed, 64 hex digits."""
    return entry_for(enrolment, seed).key


def write(path: str | os.PathLike, entries: Mapping, generated_by: str) -> None:
    """Write an enrolment file atomically in a stable layout.

    entries maps a seed to an Entry, or to a mapping with the same fields.

    Seeds are written in numeric order and fingerprints rounded to 0.1 uV, so
    the file changes only when an entry does. An unchanged file is left alone.
    """
    if not isinstance(generated_by, str) or not generated_by.strip():
        raise EnrolmentError("generated_by must name the generator")
    if not entries:
        raise EnrolmentError("no entries to enrol")

    # Build the document in a fixed order
    seeds = {}
    for seed in sorted(entries, key=_seed_number):
        entry = entries[seed]
        if not isinstance(entry, Mapping):
            entry = {name: getattr(entry, name) for name in FIELDS}
        checked = _entry(seed, entry, "new entry")
        seeds[str(_seed_number(seed))] = {
            "corner": checked.corner,
            "fingerprint_mv": {
                name: round(checked.fingerprint_mv[name], _FINGERPRINT_DECIMALS)
                for name in sorted(FINGERPRINT_NAMES)
            },
            "key": checked.key,
            "margins_mv": [round(value, _MARGIN_DECIMALS) for value in checked.margins_mv],
            "noise_mv": round(checked.noise_mv, _MARGIN_DECIMALS),
        }
    if len(seeds) != len(entries):
        raise EnrolmentError("entries name the same seed twice")
    text = json.dumps({"generated_by": generated_by, "seeds": seeds}, indent=2) + "\n"

    # Leave an unchanged file untouched
    try:
        with open(path, encoding="utf-8") as handle:
            if handle.read() == text:
                return
    except (FileNotFoundError, UnicodeDecodeError):
        pass

    # Replace through a temporary file in the same folder
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(prefix=".enrolment-", suffix=".tmp", dir=folder)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
