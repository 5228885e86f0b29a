import math

import numpy as np
import pytest

from aalsize.measure import twotone

F_LO = 1.2e9
TONES = (2.4095e9, 2.4105e9)
IF_A, IF_B = 9.5e6, 10.5e6
PRODUCT_A, PRODUCT_B = 8.5e6, 11.5e6
START, STOP = 1e-6, 3e-6


def emf(dbm):
    """Peak EMF of a 50 ohm source of this available power, P = V^2 / (8 x 50 ohm)."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def grid(stop=STOP, points=12001, even=False):
    time = np.linspace(0.0, stop, points)
    if not even:
        # uneven steps, as a simulator takes them
        time[1:-1] += 0.3 * (stop / points) * np.sin(np.arange(1, points - 1))
    return time


def cosine(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * (time - START) + phase)


def tones_at_if(fundamentals, products, stop=STOP, even=False):
    """A waveform written at IF: the two fundamentals and the two products with the given peak amplitudes."""
    time = grid(stop, even=even)
    values = sum(cosine(time, frequency, amplitude, 0.3 * index) for index, (frequency, amplitude) in
                 enumerate(zip((IF_A, IF_B, PRODUCT_A, PRODUCT_B), (*fundamentals, *products))))
    return time, values


@pytest.mark.parametrize("power", [-30.0, -25.0])
def test_memoryless_cubic_against_its_hand_intercept(power):
    # y = a1 x + a3 x^3 driven by two tones of amplitude A puts (3/4) a3 A^3 at each product, so the
    # input-referred intercept amplitude is sqrt(4/3 |a1 / a3|) = 0.8165 V, or +2.22 dBm available.
    a1, a3 = 2.0, -4.0
    intercept = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert intercept == pytest.approx(2.218, abs=0.001)
    time = grid()
    amplitude = emf(power)
    x = cosine(time, IF_A, amplitude) + cosine(time, IF_B, amplitude, 1.1)
    found = twotone.measure(time, a1 * x + a3 * x ** 3, TONES, F_LO, START, STOP, power)
    assert found["iip3_dbm"] == pytest.approx(intercept, abs=0.1)
    assert found["fundamental_hz"] == pytest.approx([IF_A, IF_B], rel=1e-12)
    assert found["product_hz"] == pytest.approx([PRODUCT_A, PRODUCT_B], rel=1e-12)
    # (3/4) a3 A^3 at each product
    assert found["product_v"] == pytest.approx([0.75 * abs(a3) * amplitude ** 3] * 2, rel=1e-3)


@pytest.mark.parametrize("products, used", [((2e-5, 1e-5), PRODUCT_A), ((1e-5, 2e-5), PRODUCT_B)])
def test_larger_product_is_taken_in_either_order(products, used):
    time, values = tones_at_if((0.1, 0.1), products)
    found = twotone.measure(time, values, TONES, F_LO, START, STOP, -25.0)
    assert found["used_product_hz"] == used
    # 0.1 V against 20 uV is 73.98 dB, half of it above -25 dBm
    assert found["iip3_dbm"] == pytest.approx(-25.0 + 20 * math.log10(0.1 / 2e-5) / 2, abs=1e-3)
    assert found["iip3_dbm"] == pytest.approx(11.99, abs=0.01)
    assert found["product_dbc"] == pytest.approx([20 * math.log10(value / 0.1) for value in products], abs=1e-3)


@pytest.mark.parametrize("fundamentals, used", [((0.05, 0.1), IF_A), ((0.1, 0.05), IF_B)])
def test_smaller_fundamental_is_taken_in_either_order(fundamentals, used):
    time, values = tones_at_if(fundamentals, (1e-5, 1e-5))
    found = twotone.measure(time, values, TONES, F_LO, START, STOP, -25.0)
    assert found["used_fundamental_hz"] == used
    assert found["iip3_dbm"] == pytest.approx(-25.0 + 20 * math.log10(0.05 / 1e-5) / 2, abs=1e-3)
    # both products in dBc of the smaller fundamental, 20 log10(10 uV / 50 mV)
    assert found["product_dbc"] == pytest.approx([-73.98, -73.98], abs=0.005)


def test_large_tones_outside_the_if_do_not_fold_onto_it():
    time = np.linspace(0.0, STOP, 400001)
    values = (cosine(time, IF_A, 0.1) + cosine(time, IF_B, 0.1) + cosine(time, PRODUCT_A, 1e-4)
              + cosine(time, PRODUCT_B, 1e-4) + cosine(time, 2 * F_LO, 0.3) + cosine(time, F_LO, 0.2))
    found = twotone.measure(time, values, TONES, F_LO, START, STOP, -25.0)
    assert found["product_dbc"] == pytest.approx([-60.0, -60.0], abs=0.05)


@pytest.mark.parametrize("tones, products", [
    ((2.4055e9, 2.4105e9), (0.5e6, 15.5e6)),
    ((2.3895e9, 2.3905e9), (11.5e6, 8.5e6)),
])
def test_intermediate_frequencies_on_either_side_of_2_flo(tones, products):
    assert twotone.intermediate(tones, F_LO)[1] == pytest.approx(products, rel=1e-12)


@pytest.mark.parametrize("tones, says", [
    ((2.40525e9, 2.4105e9), "falls at 0 Hz"),
    ((2.405e9, 2.4105e9), "falls at -500000 Hz"),
    ((2.4105e9, 2.4105e9), "coincide"),
    ((2.4e9, 2.4105e9), "at 2 f_LO"),
    ((2.3995e9, 2.4105e9), "both sides"),
    ((2.4105e9,), "not a pair"),
    (None, "not a pair"),
    ((2.4095e9, "2.4105 GHz"), "not a number"),
    ((2.4095e9, -2.4105e9), "not a finite frequency"),
])
def test_tone_plan_that_cannot_be_read_fails(tones, says):
    with pytest.raises(twotone.TwoToneError, match=says):
        twotone.intermediate(tones, F_LO)


@pytest.mark.parametrize("damage", ["nan sample", "no samples", "values missing", "short values", "power nan",
                                    "power missing", "lo nan", "lo missing"])
def test_missing_or_garbled_input_fails(damage):
    time, values = tones_at_if((0.1, 0.1), (1e-5, 1e-5))
    arguments = {"time": time, "values": values, "tones": TONES, "f_lo": F_LO, "start": START, "stop": STOP,
                 "power_dbm": -25.0}
    if damage == "nan sample":
        values[500] = math.nan
    elif damage == "no samples":
        arguments.update(time=[], values=[])
    elif damage == "values missing":
        arguments["values"] = None
    elif damage == "short values":
        arguments["values"] = values[:-1]
    elif damage == "power nan":
        arguments["power_dbm"] = math.nan
    elif damage == "power missing":
        arguments["power_dbm"] = None
    elif damage == "lo nan":
        arguments["f_lo"] = math.nan
    elif damage == "lo missing":
        arguments["f_lo"] = None
    with pytest.raises(twotone.TwoToneError):
        twotone.measure(**arguments)


@pytest.mark.parametrize("fundamentals, products, says", [
    ((0.1, 0.1), (0.0, 0.0), "8.5e\\+06 Hz is zero"),
    ((0.1, 0.1), (1e-5, 0.0), "1.15e\\+07 Hz is zero"),
    ((0.1, 0.1), (0.9e-10, 1e-5), "8.5e\\+06 Hz is zero"),
    ((0.1, 0.0), (1e-5, 1e-5), "1.05e\\+07 Hz is zero"),
    ((0.0, 0.0), (1e-5, 1e-5), "9.5e\\+06 Hz is zero"),
    ((0.0, 0.0), (0.0, 0.0), "none of its fundamentals and products"),
])
def test_tone_at_zero_amplitude_fails(fundamentals, products, says):
    # even steps, on which the resampling leaves about 1e-15 of the fundamental where no tone lies
    time, values = tones_at_if(fundamentals, products, even=True)
    with pytest.raises(twotone.TwoToneError, match=says):
        twotone.measure(time, values, TONES, F_LO, START, STOP, -25.0)


def test_product_just_above_zero_is_read():
    time, values = tones_at_if((0.1, 0.1), (1.1e-10, 1e-5), even=True)
    found = twotone.measure(time, values, TONES, F_LO, START, STOP, -25.0)
    assert found["product_v"][0] == pytest.approx(1.1e-10, rel=1e-3, abs=0)


@pytest.mark.parametrize("stop", [START + 1e-6, START + 1.9e-6, START + 2e-6 + 1 / 2.4105e9])
def test_window_of_a_fraction_of_a_period_fails(stop):
    time, values = tones_at_if((0.1, 0.1), (1e-5, 1e-5), stop=4e-6)
    with pytest.raises(twotone.TwoToneError, match="whole number"):
        twotone.measure(time, values, TONES, F_LO, START, stop, -25.0)


def test_refusal_is_a_value_error():
    assert issubclass(twotone.TwoToneError, ValueError)
