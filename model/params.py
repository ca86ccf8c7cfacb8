import json
from pathlib import Path

import numpy as np

from .lyntrim_model import Blocks, ModelError

VERSION = 3
TRIM_CODES = range(16)
DC_CODES = range(32)
MATCHED = 16  # DC code of the main OTA
DC_ENDS = (0, 31)  # DC codes always measured, with the matched code taken from the TRIM sweep
ARRAYS = ("trim", "dctrim")  # TRIM codes at the matched DC code, DCTRIM codes at the held TRIM
CODES = {"trim": TRIM_CODES, "dctrim": DC_CODES}
PLACES = ("tester", "corner")
DC_NODES = ("vout", "va", "x", "fba", "vref")


def _complex(value):
    array = np.asarray(value)
    return {"re": array.real.tolist(), "im": array.imag.tolist()}


def _array(entry, name):
    try:
        real, imaginary = np.asarray(entry["re"], dtype=float), np.asarray(entry["im"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{name} is not a complex array") from None
    if real.shape != imaginary.shape:
        raise ModelError(f"{name}: real and imaginary parts differ in shape")
    value = real + 1j * imaginary
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{name} holds a NaN or infinite value")
    return value


def blocks_to_dict(blocks):
    return {"frequency": blocks.frequency.tolist(), "regulators": _complex(blocks.regulators),
            "network": _complex(blocks.network), "inputs": _complex(blocks.inputs)}


def blocks_from_dict(entry, name):
    if not isinstance(entry, dict):
        raise ModelError(f"{name}: not a table")
    try:
        frequency = np.asarray(entry["frequency"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{name}: no frequencies") from None
    parts = []
    for part in ("regulators", "network", "inputs"):
        if not isinstance(entry.get(part), dict):
            raise ModelError(f"{name}: {part} missing")
        parts.append(_array(entry[part], f"{name} {part}"))
    return Blocks(frequency, *parts)


def save(path, part):
    """Write one part's parameters: blocks of every TRIM code at the matched DC code and of the
    measured DCTRIM codes at the held TRIM, at the tester's conditions and at the corner, the
    corner's DC points of both sweeps, noise densities and conditions."""
    record = {
        "version": VERSION,
        "conditions": part["conditions"],
        "held": {array: int(part["held"][array]) for array in ARRAYS},
        "blocks": {place: {array: {str(code): blocks_to_dict(blocks)
                                   for code, blocks in part["blocks"][place][array].items()}
                           for array in ARRAYS}
                   for place in PLACES},
        "dc": {array: {str(code): point for code, point in part["dc"][array].items()} for array in ARRAYS},
        "noise": {key: np.asarray(value, dtype=float).tolist() for key, value in part["noise"].items()},
    }
    Path(path).write_text(json.dumps(record))


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(record, dict) or record.get("version") != VERSION:
        raise ModelError(f"{path}: not a parameter file of version {VERSION}")

    part = {"conditions": _conditions(record.get("conditions"), path)}
    held = record.get("held")
    if not isinstance(held, dict) or set(held) != set(ARRAYS):
        raise ModelError(f"{path}: held must name a trim and a dctrim code")
    for array in ARRAYS:
        codes = CODES[array]
        if isinstance(held[array], bool) or not isinstance(held[array], int) or held[array] not in codes:
            raise ModelError(f"{path}: held {array} code {held[array]!r} is not 0 to {codes[-1]}")
    part["held"] = dict(held)

    blocks = record.get("blocks")
    if not isinstance(blocks, dict):
        raise ModelError(f"{path}: no blocks")
    part["blocks"] = {}
    for place in PLACES:
        arrays = blocks.get(place)
        if not isinstance(arrays, dict) or set(arrays) != set(ARRAYS):
            raise ModelError(f"{path}: {place} blocks must hold the trim and dctrim sweeps")
        part["blocks"][place] = {}
        for array in ARRAYS:
            codes = _codes(arrays[array], array, f"{path}: {place} {array} blocks")
            part["blocks"][place][array] = {
                code: blocks_from_dict(entry, f"{path} {place} {array} code {code}") for code, entry in codes.items()}

    dc = record.get("dc")
    if not isinstance(dc, dict) or set(dc) != set(ARRAYS):
        raise ModelError(f"{path}: DC points must hold the trim and dctrim sweeps")
    part["dc"] = {}
    for array in ARRAYS:
        points = _codes(dc[array], array, f"{path}: {array} DC points")
        part["dc"][array] = {code: _point(point, f"{path}: {array} DC point of code {code}")
                             for code, point in points.items()}

    noise = record.get("noise")
    if not isinstance(noise, dict) or set(noise) != {"frequency", "main", "aux", "closed"}:
        raise ModelError(f"{path}: noise must hold frequency, main, aux and closed")
    try:
        arrays = {key: np.asarray(value, dtype=float) for key, value in noise.items()}
    except (TypeError, ValueError):
        raise ModelError(f"{path}: noise holds a value that is not a number") from None
    if len({array.shape for array in arrays.values()}) != 1 or arrays["frequency"].ndim != 1:
        raise ModelError(f"{path}: noise vectors differ in length")
    if not all(np.all(np.isfinite(array)) and np.all(array >= 0) for array in arrays.values()):
        raise ModelError(f"{path}: noise holds a negative, NaN or infinite value")
    part["noise"] = arrays
    return part


def _codes(table, array, name):
    """Entries by code: every TRIM code, or the measured DCTRIM codes with both ends and without
    the matched code, which the TRIM sweep gives."""
    if not isinstance(table, dict):
        raise ModelError(f"{name}: not a table")
    try:
        codes = {int(key): value for key, value in table.items() if str(int(key)) == key}
    except ValueError:
        codes = {}
    if len(codes) != len(table):
        raise ModelError(f"{name}: a key is not a code")
    if array == "trim":
        if sorted(codes) != list(TRIM_CODES):
            raise ModelError(f"{name} must hold codes 0 to 15")
    elif not set(DC_ENDS) <= set(codes) or MATCHED in codes or not set(codes) <= set(DC_CODES):
        raise ModelError(f"{name} must hold codes {DC_ENDS[0]} and {DC_ENDS[1]}, others of 0 to 31, and not "
                         f"the matched code {MATCHED}")
    return dict(sorted(codes.items()))


def _point(point, name):
    if not isinstance(point, dict) or set(point) != set(DC_NODES):
        raise ModelError(f"{name} must hold {', '.join(DC_NODES)}")
    try:
        values = {key: float(value) for key, value in point.items()}
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise ModelError(f"{name} is not finite")
    return values


def _conditions(conditions, path):
    keys = {"corner", "seed", "temp", "vdd", "trim_temp", "vdd_nominal"}
    if not isinstance(conditions, dict) or not keys <= set(conditions):
        raise ModelError(f"{path}: conditions must hold {sorted(keys)}")
    return conditions
