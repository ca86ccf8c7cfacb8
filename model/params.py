import json
from pathlib import Path

import numpy as np

from .lyntrim_model import Blocks, ModelError

VERSION = 1
CODES = range(16)


def _complex(value):
    array = np.asarray(value)
    return {"re": array.real.tolist(), "im": array.imag.tolist()}


def _array(entry, name):
    try:
        value = np.asarray(entry["re"], dtype=float) + 1j * np.asarray(entry["im"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{name} is not a complex array") from None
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
    """Write one part's parameters: blocks for every code at the tester and corner conditions,
    DC points, noise densities and conditions."""
    record = {
        "version": VERSION,
        "conditions": part["conditions"],
        "held_code": int(part["held_code"]),
        "blocks": {place: {str(code): blocks_to_dict(blocks) for code, blocks in part["blocks"][place].items()}
                   for place in ("tester", "corner")},
        "dc": {str(code): point for code, point in part["dc"].items()},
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
    held = record.get("held_code")
    if not isinstance(held, int) or held not in CODES:
        raise ModelError(f"{path}: held code {held!r} is not 0 to 15")
    part["held_code"] = held

    blocks = record.get("blocks")
    if not isinstance(blocks, dict):
        raise ModelError(f"{path}: no blocks")
    part["blocks"] = {}
    for place in ("tester", "corner"):
        codes = blocks.get(place)
        if not isinstance(codes, dict) or sorted(codes) != sorted(str(code) for code in CODES):
            raise ModelError(f"{path}: {place} blocks must hold codes 0 to 15")
        part["blocks"][place] = {code: blocks_from_dict(codes[str(code)], f"{path} {place} code {code}")
                                 for code in CODES}

    dc = record.get("dc")
    if not isinstance(dc, dict) or sorted(dc) != sorted(str(code) for code in CODES):
        raise ModelError(f"{path}: DC points must hold codes 0 to 15")
    part["dc"] = {}
    for code in CODES:
        point = dc[str(code)]
        if not isinstance(point, dict) or set(point) != {"vout", "va", "x", "fba", "vref"}:
            raise ModelError(f"{path}: DC point of code {code} must hold vout, va, x, fba and vref")
        values = {key: float(value) for key, value in point.items()}
        if not all(np.isfinite(value) for value in values.values()):
            raise ModelError(f"{path}: DC point of code {code} is not finite")
        part["dc"][code] = values

    noise = record.get("noise")
    if not isinstance(noise, dict) or set(noise) != {"frequency", "main", "aux", "closed"}:
        raise ModelError(f"{path}: noise must hold frequency, main, aux and closed")
    arrays = {key: np.asarray(value, dtype=float) for key, value in noise.items()}
    if len({array.shape for array in arrays.values()}) != 1 or arrays["frequency"].ndim != 1:
        raise ModelError(f"{path}: noise vectors differ in length")
    if not all(np.all(np.isfinite(array)) and np.all(array >= 0) for array in arrays.values()):
        raise ModelError(f"{path}: noise holds a negative, NaN or infinite value")
    part["noise"] = arrays
    return part


def _conditions(conditions, path):
    keys = {"corner", "seed", "temp", "vdd", "trim_temp", "vdd_nominal"}
    if not isinstance(conditions, dict) or not keys <= set(conditions):
        raise ModelError(f"{path}: conditions must hold {sorted(keys)}")
    return conditions
