"""Third-order intercept of a sub-harmonic mixer from a two-tone transient."""
import math

import numpy as np

from aalsize.measure import spectrum

# A tone below this share of the largest IF tone counts as zero. Where a waveform on even steps holds no
# such tone, the resampling's arithmetic leaves about 1e-15.
ZERO = 1e-9


class TwoToneError(spectrum.SpectrumError):
    pass


def _frequency(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TwoToneError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TwoToneError(f"{name} is {value!r}, not a finite frequency above zero")
    return value


def _checked(tones, f_lo):
    try:
        first, second = tones
    except (TypeError, ValueError):
        raise TwoToneError(f"the tones are {tones!r}, not a pair of frequencies") from None
    tones = (_frequency("the first tone", first), _frequency("the second tone", second))
    return tones, _frequency("the LO frequency", f_lo)


def intermediate(tones, f_lo):
    """The IF fundamentals |f - 2 f_LO| of the two RF tones and the third-order products 2 f_a - f_b and
    2 f_b - f_a between them, in the order of the tones."""
    (first, second), f_lo = _checked(tones, f_lo)
    if first == second:
        raise TwoToneError(f"the two tones coincide at {first:g} Hz")
    offsets = (first - 2 * f_lo, second - 2 * f_lo)
    if 0 in offsets:
        raise TwoToneError(f"a tone lies at 2 f_LO, {2 * f_lo:g} Hz, and has no IF")
    # The products of tones on both sides of 2 f_LO do not fall at 2 f_a - f_b of their IF tones.
    if (offsets[0] > 0) != (offsets[1] > 0):
        raise TwoToneError(f"the tones {first:g} and {second:g} Hz lie on both sides of 2 f_LO, {2 * f_lo:g} Hz")
    fundamentals = (abs(offsets[0]), abs(offsets[1]))
    products = (2 * fundamentals[0] - fundamentals[1], 2 * fundamentals[1] - fundamentals[0])
    for product in products:
        if product <= 0:
            raise TwoToneError(f"a third-order product of the IF tones {fundamentals[0]:g} and {fundamentals[1]:g} Hz "
                               f"falls at {product:g} Hz, not above zero")
    return fundamentals, products


def measure(time, values, tones, f_lo, start, stop, power_dbm):
    """IIP3 in dBm of a differential IF waveform driven by two RF tones of power_dbm available each.

    IIP3 = P_in + (P_fund - P_IM3) / 2, taken on the conservative pair: the larger of the two third-order
    products against the smaller of the two fundamentals. The window [start, stop) must hold a whole number of
    periods of the LO, of every RF tone and of their IF tones and products. The LO, 2 f_LO and the RF tones are
    read along with the IF tones, so that the resampling onto a uniform grid is fine enough for them and
    cannot fold them onto the IF.

    Returns the IF frequencies and peak amplitudes of both fundamentals and both products, in the order of
    the tones, the products in dBc of the smaller fundamental, the IIP3, and the fundamental and product it
    used.
    """
    fundamentals, products = intermediate(tones, f_lo)
    (first, second), f_lo = _checked(tones, f_lo)
    try:
        power_dbm = float(power_dbm)
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TwoToneError(f"a tone power or waveform that is not numbers: {error}") from None
    if not math.isfinite(power_dbm):
        raise TwoToneError(f"the tone power is {power_dbm!r} dBm, not a finite number")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise TwoToneError("a sample of the IF waveform is not a finite number")
    try:
        found = spectrum.tones(time, values, (*fundamentals, *products, f_lo, 2 * f_lo, first, second), start, stop)
    except spectrum.SpectrumError as error:
        raise TwoToneError(str(error)) from None
    amplitudes = [float(abs(value)) for value in found[:4]]
    fundamental_v, product_v = amplitudes[:2], amplitudes[2:]
    largest = max(amplitudes)
    if largest == 0:
        raise TwoToneError("the IF waveform holds none of its fundamentals and products")
    for frequency, amplitude in zip((*fundamentals, *products), amplitudes):
        if amplitude < ZERO * largest:
            raise TwoToneError(f"the IF tone at {frequency:g} Hz is zero, {amplitude:.3g} V against {largest:.3g} V")
    weaker = int(np.argmin(fundamental_v))
    stronger = int(np.argmax(product_v))
    ratio_db = 20 * math.log10(fundamental_v[weaker] / product_v[stronger])
    return {
        "fundamental_hz": list(fundamentals),
        "fundamental_v": fundamental_v,
        "product_hz": list(products),
        "product_v": product_v,
        "product_dbc": [20 * math.log10(value / fundamental_v[weaker]) for value in product_v],
        "iip3_dbm": power_dbm + ratio_db / 2,
        "used_fundamental_hz": fundamentals[weaker],
        "used_product_hz": products[stronger],
    }
