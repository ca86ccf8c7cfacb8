import math
from numbers import Integral

import numpy as np

from .lockin import _drift, _window
from .waveform import WaveformError

# TESTER SETTINGS
FREQUENCY_HZ = 10e3
MAX_RIPPLE_V = 0.1  # 1.80 V plus or minus this stays inside the 1.70 to 1.95 V supply range
RIPPLE_V = 0.1
FACTOR = 10  # demodulated noise below the smallest ripple difference worth resolving

# A part whose whole ripple at 10 kHz at its held pair is above this is rejected. In the model's
# yield (runs/yield) no limit from -74 to -56 dB accepts a part that fails psg_100k or psg_dc and
# rejects begin near -68 dB, so -65 dB rejects none and stays 5 dB inside the -60 dB DC row.
REJECT_DB = -65.0

# Set from the model's trimmed yield. With 3000 periods a code (0.3 s) the 99th percentile of the
# choice loss lies within 0.2 dB of a noiseless tester's at the three corners, and 300 periods
# add up to 1 dB. The ten-times rule of record_periods asks 1100 to 17000 periods, because at
# ss_cold codes that matter at 100 kHz can lie under 2 uV apart at 10 kHz.
PERIODS = 3000

# One DC unit moves the in-phase gain at the rail by about 50 uV/V at tt (40 to 60 over the
# processes), 5 uV of ripple at 100 mV. record_periods puts the demodulated noise at a tenth of
# that in 2304 periods (0.23 s) at 240 nV/sqrt(Hz), the part's noise at 10 kHz. The search
# adds four records or five to the matched code's, about 1 s against the TRIM step's 4.8 s.
DC_STEP_GAIN = 50e-6
DC_PERIODS = 2304


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} {value!r} must be positive and finite")
    return float(value)


def _amplitude(amplitude):
    amplitude = _positive("ripple amplitude", amplitude)
    if amplitude > MAX_RIPPLE_V * (1 + 1e-12):
        raise ValueError(f"ripple amplitude {amplitude:g} V is above {MAX_RIPPLE_V:g} V, "
                         f"which takes the supply out of its range")
    return amplitude


def _spectrum(spectrum):
    try:
        table = np.array(spectrum, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("spectrum must be (frequency, V/sqrt(Hz)) pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ValueError(f"spectrum must be two or more (frequency, V/sqrt(Hz)) pairs, not shape {table.shape}")
    if not np.isfinite(table).all():
        raise ValueError("spectrum holds NaN or infinite values")
    if (table <= 0).any():
        raise ValueError("spectrum frequencies and densities must be positive")
    if (np.diff(table[:, 0]) <= 0).any():
        raise ValueError("spectrum frequencies do not increase")
    return table


def _generator(seed):
    parts = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    if not parts or any(isinstance(part, bool) or not isinstance(part, Integral) or part < 0 for part in parts):
        raise ValueError(f"seed {seed!r} must be a whole number of zero or more, or a list of them")
    return np.random.default_rng([int(part) for part in parts])


# NOISE DENSITY
def noise_density(spectrum, frequency):
    """One-sided density in V/sqrt(Hz) at frequency, interpolated log-log in the table."""
    table = _spectrum(spectrum)
    points = np.asarray(frequency, dtype=float)
    low, high = table[0, 0], table[-1, 0]
    if not np.isfinite(points).all() or (points < low * (1 - 1e-9)).any() or (points > high * (1 + 1e-9)).any():
        raise ValueError(f"frequency outside the spectrum's {low:g} to {high:g} Hz")
    logs = np.interp(np.log(np.clip(points, low, high)), np.log(table[:, 0]), np.log(table[:, 1]))
    return np.exp(logs) if logs.ndim else float(np.exp(logs))


def noise_record(spectrum, seed, rate, samples=None, times=None):
    """Gaussian noise with the spectrum's one-sided density, sampled at rate or at given times.

    With times, the record is made at rate over their span and read at each time by linear
    interpolation. The spectrum must reach from the record's lowest frequency bin to half the rate.
    """
    table = _spectrum(spectrum)
    generator = _generator(seed)
    rate = _positive("sample rate", rate)

    # Length
    if (samples is None) == (times is None):
        raise ValueError("give either a sample count or the sample times")
    if times is not None:
        at = np.asarray(times, dtype=float)
        if at.ndim != 1 or len(at) < 2 or not np.isfinite(at).all() or (np.diff(at) <= 0).any():
            raise WaveformError("sample times must be finite, increasing and at least two")
        count = int(math.ceil((at[-1] - at[0]) * rate - 1e-9)) + 1
    else:
        if isinstance(samples, bool) or not isinstance(samples, Integral) or samples < 2:
            raise ValueError(f"sample count {samples!r} must be a whole number of at least 2")
        count = int(samples)

    # Shaping of white noise in frequency
    bins = np.fft.rfftfreq(count, 1 / rate)
    low, high = table[0, 0], table[-1, 0]
    if bins[1] < low * (1 - 1e-9) or bins[-1] > high * (1 + 1e-9):
        raise ValueError(f"the record needs the density from {bins[1]:.4g} to {bins[-1]:.4g} Hz, "
                         f"the spectrum covers {low:.4g} to {high:.4g} Hz")
    scale = np.zeros(len(bins))
    scale[1:] = noise_density(table, bins[1:]) * math.sqrt(rate / 2)
    record = np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * scale, count)
    if times is None:
        return record
    return np.interp(at, at[0] + np.arange(count) / rate, record)


# RECORD SIZING
def demodulated_noise(density, periods, frequency=FREQUENCY_HZ):
    """Rms noise of each quadrature of the demodulated amplitude over whole periods."""
    if isinstance(periods, bool) or not isinstance(periods, Integral) or periods < 1:
        raise ValueError(f"periods {periods!r} must be a whole number of at least 1")
    return _positive("noise density", density) * math.sqrt(_positive("frequency", frequency) / periods)


def ripple_difference(amplitude, gain_db, difference_db):
    """Output ripple between codes at gain_db and gain_db + difference_db."""
    if not (isinstance(gain_db, (int, float, np.integer, np.floating)) and math.isfinite(gain_db)):
        raise ValueError(f"supply gain {gain_db!r} dB is not a finite number")
    step = _positive("supply gain difference in dB", difference_db)
    return _amplitude(amplitude) * 10 ** (gain_db / 20) * (10 ** (step / 20) - 1)


def record_periods(density, amplitude, difference_v=None, difference_db=None, gain_db=None,
                   frequency=FREQUENCY_HZ, factor=FACTOR):
    """Whole periods a code that put the demodulated noise a factor below the ripple difference.

    The difference is given in V at VOUT, or in dB at the supply gain gain_db.
    """
    amplitude = _amplitude(amplitude)
    if (difference_v is None) == (difference_db is None):
        raise ValueError("give the ripple difference either in V or in dB")
    if difference_db is not None:
        if gain_db is None:
            raise ValueError("a difference in dB needs the supply gain it is taken at")
        difference_v = ripple_difference(amplitude, gain_db, difference_db)
    elif gain_db is not None:
        raise ValueError("a supply gain goes only with a difference in dB")
    difference_v = _positive("ripple difference", difference_v)
    target = difference_v / _positive("factor", factor)
    length = (_positive("noise density", density) / target) ** 2 * _positive("frequency", frequency)
    return max(2, math.ceil(length * (1 - 1e-12)))


# REPETITION
def repeat_record(time, values, frequency, periods, count):
    """The last whole periods of a settled record, repeated to count periods.

    values is one waveform or a row of waveforms on time. The repeated record starts where
    the tile starts, and its last sample closes the last period.
    """
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 2:
        raise ValueError(f"record length {count!r} must be a whole number of at least 2 periods")
    if periods is None:
        raise ValueError("the settled periods to repeat must be given")
    window, samples, edges = _window(time, values, frequency, periods, 0.0)
    rows = np.atleast_2d(samples)

    # The tile's own drift is removed, because a ramp repeated every few periods would step
    # at every join and put a sawtooth with a harmonic at the tone into the record.
    flat = np.array([row - _drift(window, row, edges)[1] for row in rows])

    # Tiles and the periods left over
    length = periods / frequency
    full, rest = divmod(count, periods)
    starts = np.searchsorted(window, edges)
    tile_time = window[:-1]
    pieces_time = [(tile_time[None, :] + length * np.arange(full)[:, None]).ravel(),
                   tile_time[:starts[rest]] + length * full,
                   [edges[0] + count / frequency]]
    closing = starts[rest] if rest else starts[-1]
    pieces_values = [np.tile(flat[:, :-1], full), flat[:, :starts[rest]], flat[:, closing:closing + 1]]
    record_time = np.concatenate(pieces_time)
    record = np.concatenate(pieces_values, axis=1)
    return record_time, record if samples.ndim == 2 else record[0]
