from collections.abc import Mapping
from dataclasses import dataclass

from .choose import DC_CODES, Choice, gain_value, judged, reject_limit

# The DC array adds identical units, so its in-phase gain crosses zero once over the codes.
# Successive approximation on the sign finds the crossing in five records, and the first of
# them is the matched code 16, which the TRIM step has already recorded at the chosen TRIM.
# Both codes beside the crossing are recorded on the way, except code 0.
BITS = [1 << bit for bit in reversed(range((len(DC_CODES) - 1).bit_length()))]


@dataclass(frozen=True)
class Search:
    choice: Choice
    recorded: tuple


def search_in_phase(record, limit_db, falling=True):
    """DCTRIM from a few records: successive approximation on the sign of the in-phase part,
    then the one of the two codes beside the sign change with the lesser in-phase part.

    record(code) returns the supply gain that the tester demodulates from one code's record,
    and a mapping of code to gain serves as well. falling says that the in-phase gain falls as
    the code rises. Each code is recorded once, and the codes come back in the order recorded.
    The part is rejected when the whole ripple at the chosen code is above limit_db.

    Where the table is not monotonic the search still ends beside a sign change, or at an end of
    the range, and takes the better of the two codes there, which need not be the best code of
    all. A gain that is not a finite, non-zero number, or a code missing from a mapping, raises
    ValueError.
    """
    reject_limit(limit_db)
    gains = {}

    def gain(code):
        if code not in gains:
            if isinstance(record, Mapping):
                if code not in record:
                    raise ValueError(f"DC code {code} was not recorded")
                value = record[code]
            else:
                value = record(code)
            gains[code] = gain_value(code, value)
        return gains[code]

    # Sign of each bit
    code = 0
    for bit in BITS:
        trial = code | bit
        in_phase = gain(trial).real
        if in_phase > 0 if falling else in_phase < 0:
            code = trial

    # Better neighbour
    beside = [candidate for candidate in (code, code + 1) if candidate in DC_CODES]
    best = min(beside, key=lambda candidate: (abs(gain(candidate).real), candidate))
    return Search(judged(best, gains[best], limit_db), tuple(gains))
