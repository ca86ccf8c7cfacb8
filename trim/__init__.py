from .choose import Choice, choose_code, choose_matched
from .lockin import Tone, demodulate, supply_gain
from .waveform import WaveformError, read_wrdata

__all__ = ["Choice", "Tone", "WaveformError", "choose_code", "choose_matched", "demodulate", "read_wrdata", "supply_gain"]
