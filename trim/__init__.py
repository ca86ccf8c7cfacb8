from .choose import Choice, choose_code, choose_in_phase, choose_matched, choose_quadrature
from .lockin import Tone, demodulate, supply_gain
from .waveform import WaveformError, read_wrdata

__all__ = ["Choice", "Tone", "WaveformError", "choose_code", "choose_in_phase", "choose_matched", "choose_quadrature", "demodulate", "read_wrdata", "supply_gain"]
