from .choose import Choice, choose_code
from .lockin import Tone, demodulate, supply_gain
from .waveform import WaveformError, read_wrdata

__all__ = ["Choice", "Tone", "WaveformError", "choose_code", "demodulate", "read_wrdata", "supply_gain"]
