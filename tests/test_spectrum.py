import math

import numpy as np
import pytest

from aalsize.measure import spectrum

F = 1.2e9


def waveform(stop, points=20001, jitter=True):
    """cos at F of 3 mA and phase 0.4 rad, and at 2F of 1 mA and phase -1.1 rad, about start = stop / 2."""
    time = np.linspace(0.0, stop, points)
    if jitter:
        # uneven steps, as a simulator takes them
        time[1:-1] += 0.3 * (stop / points) * np.sin(np.arange(1, points - 1))
    start = stop / 2
    values = (0.5e-3 + 3e-3 * np.cos(2 * math.pi * F * (time - start) + 0.4)
              + 1e-3 * np.cos(2 * math.pi * 2 * F * (time - start) - 1.1))
    return time, values, start


def test_known_tones_on_uneven_steps():
    stop = 4 / F
    time, values, start = waveform(stop)
    first, second = spectrum.tones(time, values, (F, 2 * F), start, stop)
    assert abs(first) == pytest.approx(3e-3, rel=1e-4) and np.angle(first) == pytest.approx(0.4, abs=1e-3)
    assert abs(second) == pytest.approx(1e-3, rel=1e-4) and np.angle(second) == pytest.approx(-1.1, abs=1e-3)


def test_small_tone_beside_a_large_one_that_would_fold_onto_it():
    # Tones of 10 MHz and 1.3 GHz need a grid of 83.2 GHz. A grid set by 10 MHz alone would sample at
    # 640 MHz, where the 650 MHz tone lands on 10 MHz.
    start, stop = 100e-9, 200e-9
    time = np.linspace(0.0, stop, 20001)
    values = (1e-3 * np.cos(2 * math.pi * 10e6 * (time - start))
              + 0.1 * np.cos(2 * math.pi * 650e6 * (time - start)))
    low, _ = spectrum.tones(time, values, (10e6, 1.3e9), start, stop)
    assert abs(low) == pytest.approx(1e-3, rel=0.01, abs=0)


def test_window_of_a_fraction_of_a_period_fails():
    time, values, start = waveform(4 / F)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.tones(time, values, (F,), start, start + 1.5 / F)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.tones(time, values, (F, 0.7 * F), start, start + 2 / F)


def test_window_outside_the_data_fails():
    time, values, start = waveform(4 / F)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.tones(time, values, (F,), start + 1 / F, start + 3 / F)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.tones(time, values, (F,), -1 / F, 1 / F)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short", "empty window"])
def test_garbled_data_fails(damage):
    time, values, start = waveform(4 / F)
    stop = 4 / F
    if damage == "nan":
        values[100] = math.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    elif damage == "short":
        values = values[:-1]
    elif damage == "empty window":
        stop = start
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tones(time, values, (F,), start, stop)
