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


def _codes(ripple):
    table = dict(ripple) if isinstance(ripple, Mapping) else dict(enumerate(ripple))
    extra = [code for code in table
             if isinstance(code, bool) or not isinstance(code, Integral) or code not in CODES]
    missing = [code for code in CODES if code not in table]
    if extra or missing:
        raise ValueError(f"ripple must hold exactly codes 0 to 15 (missing {missing}, unexpected {extra})")
    return table


def choose_code(ripple, limit_db=None, linear=False):
    table = _codes(ripple)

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


def choose_matched(gains, limit_db):
    """The code whose supply gain at the trim frequency has the least part in quadrature with
    the supply, among the codes whose whole ripple passes the reject limit.

    The quadrature part is the capacitive mismatch of the two loops, which sets the figure at
    100 kHz. The in-phase part follows the loops' DC supply gain and hardly changes the 100 kHz
    figure, so a code picked by the whole ripple often trades one for the other. A part with no
    code under the limit takes its least ripple and is rejected.
    """
    values = _gains(gains)
    if not math.isfinite(limit_db):
        raise ValueError(f"reject limit {limit_db!r} dB is not finite")

    decibels = {code: 20 * math.log10(abs(value)) for code, value in values.items()}
    allowed = [code for code in CODES if decibels[code] <= limit_db]
    if not allowed:
        least = min(CODES, key=lambda code: (decibels[code], code))
        return Choice(least, decibels[least], True)
    best = min(allowed, key=lambda code: (abs(values[code].imag), code))
    return Choice(best, decibels[best], False)


def _gains(gains):
    table = _codes(gains)
    values = {}
    for code in CODES:
        try:
            value = complex(table[code])
        except (TypeError, ValueError):
            raise ValueError(f"code {code}: gain {table[code]!r} is not a number") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise ValueError(f"code {code}: gain {table[code]!r} is not a finite, non-zero number")
        values[code] = value
    return values


# PRODUCTION TRIM
# TRIM is chosen first, with DCTRIM at the matched code 8, and DCTRIM then at the chosen TRIM,
# in one pass. A DC code also moves the quadrature part a little (a third of the TRIM codes'
# spread for one DC step in a tt sample), which a second TRIM pass would take out.

def choose_quadrature(gains):
    """TRIM: the code whose supply gain has the least part in quadrature with the supply."""
    values = _gains(gains)
    best = min(CODES, key=lambda code: (abs(values[code].imag), code))
    return Choice(best, 20 * math.log10(abs(values[best])), False)


def choose_in_phase(gains, limit_db):
    """DCTRIM: the code whose supply gain has the least part in phase with the supply. The part
    is rejected when the whole ripple at that code is above the limit."""
    values = _gains(gains)
    if not math.isfinite(limit_db):
        raise ValueError(f"reject limit {limit_db!r} dB is not finite")
    best = min(CODES, key=lambda code: (abs(values[code].real), code))
    gain_db = 20 * math.log10(abs(values[best]))
    return Choice(best, gain_db, gain_db > limit_db)
