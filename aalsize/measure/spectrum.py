"""Coherent single-bin Fourier analysis of simulated waveforms."""
import math

import numpy as np

# points per period of the highest tone after resampling
RESOLUTION = 64
# a window may miss a whole number of periods by this fraction of a period, for rounding in the stop time
SLACK = 1e-6


class SpectrumError(ValueError):
    pass


def tones(time, values, frequencies, start, stop, resolution=RESOLUTION):
    """Complex peak amplitudes of values at each frequency over the window [start, stop).

    The window must hold a whole number of periods of every tone and lie inside the data, which ngspice
    saves from before the window starts. The samples are resampled onto a uniform grid without a window
    function, so each tone falls on one bin. A phase of zero is a cosine that peaks at start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise SpectrumError("time and values must be two vectors of the same length, two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise SpectrumError("a sample is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not rise at every sample")
    span = stop - start
    if not span > 0:
        raise SpectrumError(f"the window from {start:g} to {stop:g} s is empty")
    # the simulator prints its stop time to ten digits, so an edge may lie a rounding step outside
    edge = SLACK * span
    if start < time[0] - edge or stop > time[-1] + edge:
        raise SpectrumError(f"the window {start:g} to {stop:g} s is not inside the data, {time[0]:g} to {time[-1]:g} s")
    frequencies = [float(frequency) for frequency in frequencies]
    for frequency in frequencies:
        periods = frequency * span
        if not frequency > 0 or abs(periods - round(periods)) > SLACK * max(1.0, periods) or round(periods) < 1:
            raise SpectrumError(f"the window of {span:g} s holds {periods:.6g} periods of {frequency:g} Hz, "
                                "not a whole number")
    count = int(math.ceil(max(frequencies) * span * resolution))
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, values)
    found = []
    for frequency in frequencies:
        phase = np.exp(-2j * math.pi * frequency * (grid - start))
        found.append(2 * np.mean(samples * phase))
    return found
