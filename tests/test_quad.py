import math

import numpy as np
import pytest

from aalsize import ngspice, quad, spec as specification, theory
from aalsize.mixer import benches


@pytest.fixture(scope="module")
def frequency():
    return specification.load()["plan"]["f_lo_hz"]


@pytest.fixture(scope="module")
def overdrive(tmp_path_factory):
    return quad.overdrive(quad.SQUARE_LAW, tmp_path_factory.mktemp("fit"))


@pytest.mark.parametrize("error", quad.ERRORS_DEGREES)
def test_derivation_against_the_simulated_quad(tmp_path, frequency, overdrive, error):
    simulated = quad.simulate(quad.SQUARE_LAW, error, tmp_path, frequency)
    predicted = theory.single_phase_ratio(overdrive, 2 * quad.SQUARE_LAW.amplitude, math.radians(error))
    # Band of 0.5 dB. Moving lo_180 and lo_270 together, as theta1 of Eq. 1 does, doubles the ratio (3 dB),
    # and a ratio of amplitudes halves it in decibels (6 dB at 2 degrees).
    assert theory.decibels(simulated) == pytest.approx(theory.decibels(predicted), abs=0.5)


def test_quad_at_the_lo_drive_against_the_cut_off_model(tmp_path, frequency):
    delta_v = quad.overdrive(quad.DRIVEN, tmp_path / "fit")
    assert delta_v < quad.DRIVEN.amplitude, "this point is meant to switch its devices off for part of the cycle"
    simulated = quad.simulate(quad.DRIVEN, 2.0, tmp_path / "tran", frequency)
    predicted = theory.rectified_ratio(delta_v, 2 * quad.DRIVEN.amplitude, {"lo_180": math.radians(2.0)})
    # The short device leaves the square law near its threshold, so the band is 1.5 dB here.
    assert theory.decibels(simulated) == pytest.approx(theory.decibels(predicted), abs=1.5)


def test_square_law_overdrive_of_a_long_device_is_plausible(overdrive):
    assert 0.3 < overdrive < 0.8


@pytest.mark.parametrize("error", [0.0, 2.0, -5.0])
@pytest.mark.parametrize("phases", [quad.phases_degrees, benches.lo_phases], ids=["quad", "benches"])
def test_gates_follow_cosines(phases, error):
    """Each LO source is SIN(VO VA FREQ TD THETA PHASE), a sine of x plus PHASE in degrees. Gate k must follow
    cos(x + its ideal phase), lo_180 alone moved by the error."""
    ideal = {"lo_0": 0.0, "lo_90": 90.0, "lo_180": 180.0, "lo_270": 270.0}
    found = phases(error)
    assert found.keys() == ideal.keys()
    x = np.linspace(0.0, 2 * math.pi, 12, endpoint=False)
    for name, degrees in ideal.items():
        wanted = degrees + (error if name == "lo_180" else 0.0)
        gate = np.sin(x + math.radians(found[name]))
        assert gate == pytest.approx(np.cos(x + math.radians(wanted)), rel=0, abs=1e-12), name


def test_unknown_kit_fails(tmp_path, frequency):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        quad.simulate(quad.SQUARE_LAW, 2.0, tmp_path, frequency, kit="nokit")
