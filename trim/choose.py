import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral

CODES = range(16)


@dataclass(frozen=True)
class Choice:
    code: int
    gain_db: float
    rejected: bool


def choose_code(ripple, limit_db=None, linear=False):
    table = dict(ripple) if isinstance(ripple, Mapping) else dict(enumerate(ripple))

    # Codes
    extra = [code for code in table
             if isinstance(code, bool) or not isinstance(code, Integral) or code not in CODES]
    missing = [code for code in CODES if code not in table]
    if extra or missing:
        raise ValueError(f"ripple must hold exactly codes 0 to 15 (missing {missing}, unexpected {extra})")

    # Values
    values = {}
    for code in CODES:
        try:
            value = float(table[code])
        except (TypeError, ValueError):
            raise ValueError(f"code {code}: ripple {table[code]!r} is not a number") from None
        if not math.isfinite(value) or (linear and value <= 0):
            kind = "positive finite" if linear else "finite"
            raise ValueError(f"code {code}: ripple {table[code]!r} is not a {kind} number")
        values[code] = value
    if limit_db is not None and not math.isfinite(limit_db):
        raise ValueError(f"reject limit {limit_db!r} dB is not finite")

    best = min(CODES, key=lambda code: (values[code], code))
    gain_db = 20 * math.log10(values[best]) if linear else values[best]
    rejected = limit_db is not None and gain_db > limit_db
    return Choice(best, gain_db, rejected)
