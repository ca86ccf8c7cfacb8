import math
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral

TRIM_CODES = range(16)
DC_CODES = range(32)


@dataclass(frozen=True)
class Choice:
    code: int
    gain_db: float
    rejected: bool


def _codes(ripple, codes=TRIM_CODES):
    table = dict(ripple) if isinstance(ripple, Mapping) else dict(enumerate(ripple))
    extra = [code for code in table
             if isinstance(code, bool) or not isinstance(code, Integral) or code not in codes]
    missing = [code for code in codes if code not in table]
    if extra or missing:
        raise ValueError(f"the table must hold exactly codes 0 to {codes[-1]} (missing {missing}, unexpected {extra})")
    return table


def choose_code(ripple, limit_db=None, linear=False):
    table = _codes(ripple)

    # Values
    values = {}
    for code in TRIM_CODES:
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

    best = min(TRIM_CODES, key=lambda code: (values[code], code))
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
    allowed = [code for code in TRIM_CODES if decibels[code] <= limit_db]
    if not allowed:
        least = min(TRIM_CODES, key=lambda code: (decibels[code], code))
        return Choice(least, decibels[least], True)
    best = min(allowed, key=lambda code: (abs(values[code].imag), code))
    return Choice(best, decibels[best], False)


def _gains(gains, codes=TRIM_CODES):
    table = _codes(gains, codes)
    return {code: gain_value(code, table[code]) for code in codes}


def gain_value(code, gain):
    """One code's supply gain as a finite, non-zero complex number."""
    if isinstance(gain, (str, bytes, bool)):
        raise ValueError(f"code {code}: gain {gain!r} is not a number")
    try:
        value = complex(gain)
    except (TypeError, ValueError):
        raise ValueError(f"code {code}: gain {gain!r} is not a number") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise ValueError(f"code {code}: gain {gain!r} is not a finite, non-zero number")
    return value


# PRODUCTION TRIM
# TRIM is chosen first, with DCTRIM at the matched code 16, and DCTRIM then at the chosen TRIM,
# in one pass. A DC code also moves the quadrature part a little, which a second TRIM pass
# would take out.

def choose_quadrature(gains):
    """TRIM: the code whose supply gain has the least part in quadrature with the supply."""
    values = _gains(gains)
    best = min(TRIM_CODES, key=lambda code: (abs(values[code].imag), code))
    return Choice(best, 20 * math.log10(abs(values[best])), False)


def choose_in_phase(gains, limit_db):
    """DCTRIM from all 32 codes: the code whose supply gain has the least part in phase with the
    supply. The part is rejected when the whole ripple at that code is above the limit."""
    values = _gains(gains, DC_CODES)
    best = min(DC_CODES, key=lambda code: (abs(values[code].real), code))
    return judged(best, values[best], limit_db)


def judged(code, gain, limit_db):
    """The choice of one code, rejected when its whole ripple is above the limit."""
    gain_db = 20 * math.log10(abs(gain))
    return Choice(code, gain_db, gain_db > reject_limit(limit_db))


def reject_limit(limit_db):
    if isinstance(limit_db, bool) or not isinstance(limit_db, (int, float)) or not math.isfinite(limit_db):
        raise ValueError(f"reject limit {limit_db!r} dB is not finite")
    return float(limit_db)
