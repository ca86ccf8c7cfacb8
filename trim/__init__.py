from .choose import DC_CODES, TRIM_CODES, Choice, choose_code, choose_in_phase, choose_matched, choose_quadrature
from .lockin import Tone, demodulate, supply_gain
from .search import Search, search_in_phase
from .waveform import WaveformError, read_wrdata

__all__ = ["DC_CODES", "TRIM_CODES", "Choice", "Search", "Tone", "WaveformError", "choose_code", "choose_in_phase",
           "choose_matched", "choose_quadrature", "demodulate", "read_wrdata", "search_in_phase", "supply_gain"]
