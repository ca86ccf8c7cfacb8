from typing import NamedTuple

import numpy as np

from .waveform import WaveformError


class Tone(NamedTuple):
    amplitude: float
    phase_deg: float


def _window(t, v, frequency, periods, settle):
    time = np.asarray(t, dtype=float)
    values = np.asarray(v, dtype=float)

    # Arguments
    if time.ndim != 1 or values.shape[-1:] != time.shape or values.ndim > 2 or len(time) < 2:
        raise WaveformError("t and v must be 1-D arrays of equal length with at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise WaveformError("NaN or infinite sample")
    if (np.diff(time) <= 0).any():
        raise WaveformError("time does not increase")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} must be positive and finite")
    if not (np.isfinite(settle) and settle >= 0):
        raise ValueError(f"settling time {settle} must be zero or positive")
    if periods is not None and (isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 2):
        raise ValueError(f"periods {periods!r} must be a whole number of at least 2, so that the drift can be removed")

    # Window of whole periods at the end
    held = (time[-1] - time[0] - settle) * frequency
    available = int(np.floor(held + 1e-9))
    needed = available if periods is None else periods
    if needed < 2 or needed > available:
        raise WaveformError(
            f"record holds {max(held, 0):.3f} periods of {frequency:g} Hz after {settle:g} s settling, "
            f"{max(needed, 2)} needed")
    period = 1 / frequency
    edges = time[-1] - period * np.arange(needed, -1, -1)
    # Samples within rounding of an edge are dropped, so that a window cut from a uniform
    # record holds no pair of points a few attoseconds apart.
    inside = time[time > edges[0]]
    nearest = np.clip(np.searchsorted(edges, inside), 1, len(edges) - 1)
    apart = np.minimum(inside - edges[nearest - 1], np.abs(edges[nearest] - inside))
    window = np.union1d(inside[apart > period * 1e-9], edges)
    samples = np.array([np.interp(window, time, row) for row in np.atleast_2d(values)]).reshape(
        values.shape[:-1] + window.shape)
    if np.diff(window).max() > period / 8:
        raise WaveformError(f"a time step is longer than an eighth of a period of {frequency:g} Hz")
    return window, samples, edges


# INTEGRALS
# numpy's own trapezoid rule, because importing scipy took half a second of every call that the
# trim bench makes from inside ngspice
def _areas(t, v):
    return np.diff(t) * (v[..., 1:] + v[..., :-1]) / 2


def _cumulative(t, v):
    areas = _areas(t, v)
    return np.concatenate([np.zeros(areas.shape[:-1] + (1,)), np.cumsum(areas, axis=-1)], axis=-1)


def _drift(window, samples, edges):
    # Offset and drift from the period means, which no harmonic of the tone reaches
    period = edges[1] - edges[0]
    area = _cumulative(window, samples)
    means = np.diff(area[np.searchsorted(window, edges)]) / period
    centers = edges[:-1] + period / 2
    slope, offset = np.polyfit(centers - centers.mean(), means, 1)
    return offset, slope * (window - centers.mean())


def _phasor(t, v, frequency, periods, settle):
    window, samples, edges = _window(t, v, frequency, periods, settle)
    if samples.ndim != 1:
        raise WaveformError("t and v must be 1-D arrays of equal length with at least two samples")
    offset, ramp = _drift(window, samples, edges)
    ripple = samples - offset - ramp

    # Demodulation
    product = ripple * np.exp(-2j * np.pi * frequency * window)
    return complex(2 * frequency * _areas(window, product).sum() / (len(edges) - 1))


def demodulate(t, v, frequency, periods=None, settle=0.0):
    """Amplitude and phase of v as amplitude * cos(2 pi frequency t + phase).

    The window is the last `periods` whole periods, or every whole period after
    `settle` seconds from the first sample.
    """
    phasor = _phasor(t, v, frequency, periods, settle)
    return Tone(abs(phasor), float(np.degrees(np.angle(phasor))))


def supply_gain(t, supply, output, frequency, periods=None, settle=0.0):
    reference = _phasor(t, supply, frequency, periods, settle)
    if reference == 0:
        raise WaveformError(f"no supply tone at {frequency:g} Hz")
    ratio = _phasor(t, output, frequency, periods, settle) / reference
    gain_db = 20 * np.log10(abs(ratio)) if ratio else -np.inf
    return ratio, float(gain_db)
