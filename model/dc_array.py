import numpy as np

from trim import Choice, choose_in_phase

from .lyntrim_model import Blocks, ModelError, supply_gain
from .params import DC_CODES, DC_ENDS, MATCHED



# REFERRED FORM
def referred(regulators):
    """Inverse gain K over u_X and u_F and the input-referred supply vector p = K v, (..., 2, 3)."""
    inverse = np.linalg.inv(regulators[..., 0:2])
    return np.concatenate([inverse, inverse @ regulators[..., 2:3]], axis=-1)


def regulators_from(state, currents):
    """Regulators (..., 2, 5) from the referred form and the response to the injected currents."""
    gains = np.linalg.inv(state[..., 0:2])
    return np.concatenate([gains, gains @ state[..., 2:3], currents], axis=-1)


# INTERPOLATION
def _between(low, high, fraction):
    if fraction == 0:
        return low
    if fraction == 1:
        return high
    state = (1 - fraction) * referred(low.regulators) + fraction * referred(high.regulators)
    currents = (1 - fraction) * low.regulators[..., 3:5] + fraction * high.regulators[..., 3:5]
    inputs = (1 - fraction) * low.inputs + fraction * high.inputs
    return Blocks(low.frequency, regulators_from(state, currents), low.network, inputs)


def position(code):
    """The two measured codes that a code lies between, and its fraction of the way."""
    if code not in DC_CODES:
        raise ModelError(f"DC code {code!r} is not 0 to {DC_CODES[-1]}")
    low, high = (DC_ENDS[0], MATCHED) if code <= MATCHED else (MATCHED, DC_ENDS[1])
    return low, high, (code - low) / (high - low)


def array(measured, matched):
    """Blocks of all 32 DC codes from the two ends and the matched code, each unit alike.

    The units are identical, so a code's blocks lie on the straight line between its two measured
    neighbours, drawn in the referred form the yield draws parts in. Every code comes out on the
    frequencies that the three measured codes share.
    """
    missing = [code for code in DC_ENDS if code not in measured]
    if missing:
        raise ModelError(f"DC codes {missing} were not measured")
    anchors = {DC_ENDS[0]: measured[DC_ENDS[0]], MATCHED: matched, DC_ENDS[1]: measured[DC_ENDS[1]]}
    coarsest = min(anchors.values(), key=lambda blocks: len(blocks.frequency))
    try:
        anchors = {code: blocks.select(coarsest.frequency) for code, blocks in anchors.items()}
    except ModelError:
        raise ModelError("the measured DC codes share too few frequencies") from None
    codes = {}
    for code in DC_CODES:
        low, high, fraction = position(code)
        codes[code] = _between(anchors[low], anchors[high], fraction)
    return codes


def points(measured, matched):
    """DC points of all 32 codes, linear between the same measured codes."""
    anchors = {DC_ENDS[0]: measured[DC_ENDS[0]], MATCHED: matched, DC_ENDS[1]: measured[DC_ENDS[1]]}
    table = {}
    for code in DC_CODES:
        low, high, fraction = position(code)
        table[code] = {node: (1 - fraction) * anchors[low][node] + fraction * anchors[high][node]
                       for node in anchors[low]}
    return table


# CHOICE
def choose(gains, limit_db):
    """The product's in-phase rule over the 32 DC codes."""
    table = dict(gains)
    if set(table) != set(DC_CODES) or any(isinstance(code, bool) for code in table):
        raise ValueError(f"gains must hold exactly DC codes 0 to {DC_CODES[-1]}")
    return choose_in_phase(table, limit_db)


def in_phase_error(interpolated, measured, hz):
    """In-phase part of the rail's supply gain at hz, interpolated less measured."""
    values = [supply_gain(blocks)[blocks.at(hz)] for blocks in (interpolated, measured)]
    return values[0].real - values[1].real
