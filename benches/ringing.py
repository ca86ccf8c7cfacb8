from dataclasses import dataclass

import numpy as np


class RingingError(ValueError):
    pass


@dataclass(frozen=True)
class StepResponse:
    peak: float  # first excursion from the settled level, signed
    settled: float  # settled level less the level at the step
    ring_ratio: float  # largest opposite excursion after the peak, over the peak


def step_response(time, signal, step_time, settle_time, max_step=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise RingingError(f"time {time.shape} and signal {signal.shape} are not one record")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise RingingError("record holds a NaN or infinite value")
    if (np.diff(time) <= 0).any():
        raise RingingError("time does not increase")
    if not time[0] < step_time < settle_time < time[-1]:
        raise RingingError(f"record from {time[0]:g} to {time[-1]:g} s does not hold the step at {step_time:g} s "
                           f"and the settled level from {settle_time:g} s")

    # SAMPLING
    # The peak of a ringing record is only as good as its time step.
    ringing = (time[1:] > step_time) & (time[:-1] < settle_time)
    if max_step is not None and np.diff(time)[ringing].max() > max_step:
        raise RingingError(f"time step of {np.diff(time)[ringing].max():g} s after the step, "
                           f"coarser than {max_step:g} s")

    # LEVELS
    before = signal[time < step_time][-1]
    final = signal[time >= settle_time].mean()

    # EXCURSIONS
    after = time >= step_time
    deviation = signal[after] - final
    first = np.argmax(np.abs(deviation))
    peak = deviation[first]
    if np.ptp(signal[after]) <= 1e-9 * max(abs(final), 1.0):
        raise RingingError("signal does not move after the step")
    if time[after][first] >= settle_time:
        raise RingingError(f"largest excursion at {time[after][first]:g} s lies in the settled part of the record")
    opposite = max(0.0, np.max(-np.sign(peak) * deviation[first + 1:]))
    return StepResponse(peak=peak, settled=final - before, ring_ratio=opposite / abs(peak))
