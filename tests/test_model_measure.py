# ==========================================================================
# test_model_measure.py    Known-answer tests of the model bench's measures
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model_measure as measure  # noqa: E402

BAND = 0.5e-3


# ---- Data files -------------------------------------------------------------------

def test_columns_are_read_in_order():
    time, value = measure.read_columns(CASES / "two_columns.txt", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(value) == [0.5, -0.25, 1.0]


@pytest.mark.parametrize("case", ["short_row.txt", "garbled.txt", "time_backwards.txt",
                                  "not_finite.txt", "one_row.txt", "missing.txt"])
def test_bad_files_fail(case):
    with pytest.raises(ValueError):
        measure.read_columns(CASES / case, 2)


# ---- Edges ----------------------------------------------------------------------------

def test_rising_and_falling_crossings_of_a_pulse():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pulse = numpy.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.rising_crossing(time, pulse, 0.9, 0.0) == pytest.approx(0.5)
    assert measure.falling_crossing(time, pulse, 0.9, 0.0) == pytest.approx(2.5)
    assert measure.falling_crossing(time, pulse, 0.45, 0.0) == pytest.approx(2.75)


def test_an_edge_that_is_not_there_fails():
    time = numpy.array([0.0, 1.0, 2.0])
    falling = numpy.array([1.8, 0.9, 0.0])
    with pytest.raises(ValueError):
        measure.rising_crossing(time, falling, 0.9, 0.0)
    with pytest.raises(ValueError):
        measure.falling_crossing(time, falling, 0.9, 1.5)


# ---- Settling time -------------------------------------------------------------------

def test_settling_of_an_exact_exponential():
    tau = 3e-9
    time = numpy.linspace(0, 60e-9, 60001)
    signal = 0.5 * (1 - numpy.exp(-time / tau))
    expected = tau * math.log(0.5 / BAND)
    assert measure.settling_time(time, signal, 0.0, 60e-9, 0.5, BAND) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_its_start():
    tau = 3e-9
    time = numpy.linspace(0, 80e-9, 80001)
    start = 20e-9
    signal = numpy.where(time < start, 0.0, 0.5 * (1 - numpy.exp(-(time - start) / tau)))
    expected = tau * math.log(0.5 / BAND)
    assert measure.settling_time(time, signal, start, 80e-9, 0.5, BAND) == pytest.approx(expected, rel=1e-3)


def test_settling_of_an_underdamped_two_pole_step_takes_the_last_entry():
    # 1 - exp(-a t)(cos w t + a/w sin w t): its overshoot leaves the band
    # after the first entry, so the last entry is well after the first.
    damping, ringing = 0.2e9, 1.0e9
    fine = numpy.linspace(0, 80e-9, 800001)
    step = 1 - numpy.exp(-damping * fine) * (numpy.cos(ringing * fine) + damping / ringing * numpy.sin(ringing * fine))
    outside = numpy.nonzero(numpy.abs(step - 1) > BAND)[0]
    first_entry = fine[numpy.nonzero(numpy.abs(step - 1) <= BAND)[0][0]]
    expected = fine[outside[-1]]
    coarse = fine[::40]
    found = measure.settling_time(coarse, step[::40], 0.0, 80e-9, 1.0, BAND)
    assert found == pytest.approx(expected, abs=5e-12)
    assert found > first_entry + 5e-9


def test_a_signal_still_outside_the_band_fails():
    time = numpy.linspace(0, 10e-9, 101)
    signal = 0.5 * (1 - numpy.exp(-time / 3e-9))
    with pytest.raises(ValueError):
        measure.settling_time(time, signal, 0.0, 10e-9, 0.5, BAND)


def test_settling_of_a_falling_step_is_the_same():
    tau = 2e-9
    time = numpy.linspace(0, 40e-9, 40001)
    rising = 0.5 * (1 - numpy.exp(-time / tau))
    assert measure.settling_time(time, -rising, 0.0, 40e-9, -0.5, BAND) == pytest.approx(
        measure.settling_time(time, rising, 0.0, 40e-9, 0.5, BAND))


# ---- Slewing and the flip-edge jump ---------------------------------------------------------

def ramp_then_exponential(rate, tau, final, time):
    """A slewed step: rate until the remaining error is rate * tau, then an
    exponential of time constant tau, so the slope is continuous."""
    corner = (final - rate * tau) / rate
    return numpy.where(time < corner, rate * time,
                       final - rate * tau * numpy.exp(-(time - corner) / tau))


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp(sign):
    time = numpy.linspace(0, 40e-9, 40001)
    signal = sign * ramp_then_exponential(60e6, 2e-9, 0.5, time)
    assert measure.slew_rate(time, signal, 0.0, 30e-9, 1e-9) == pytest.approx(60e6, rel=1e-3)


def test_charge_sharing_ends_where_the_slope_is_least():
    # 80 mV in 0.2 ns, then an OTA whose current builds up over 1 ns.
    time = numpy.linspace(0, 10e-9, 100001)
    jump = 0.08 * numpy.clip(time / 0.2e-9, 0, 1)
    later = numpy.clip(time - 0.2e-9, 0, None)
    slewing = 50e6 * (later - 1e-9 * (1 - numpy.exp(-later / 1e-9)))
    at, value = measure.charge_sharing(time, jump + slewing, 0.0, 2e-9, 0.1e-9)
    assert at == pytest.approx(0.2e-9, abs=0.05e-9)
    assert value == pytest.approx(0.08, abs=0.002)


def test_charge_sharing_without_a_minimum_fails():
    time = numpy.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        measure.charge_sharing(time, 1e8 * time ** 2 * 1e9, 0.0, 2e-9, 0.1e-9)


# ---- Loop gain ------------------------------------------------------------------------------

FREQUENCY = numpy.logspace(4, 10, 241)


def with_dominant_pole(unity, pole2, pole3, dominant=100.0):
    """The fitted form with its integrator turned into a pole at 100 Hz, so
    that T is positive and real at the lowest frequency, as a loop bench
    gives it."""
    s = 2j * math.pi * FREQUENCY
    return measure.three_pole_gain(FREQUENCY, unity, pole2, pole3) * s / (s + 2 * math.pi * dominant)


def test_unity_and_margin_of_a_known_two_pole_loop():
    # wu/s/(1 + s/w2): |T| = 1 where (f/fu)^2 (1 + (f/f2)^2) = 1.
    unity, pole = 50e6, 150e6
    loop = with_dominant_pole(unity, pole, 1e15)
    x = (-1 + math.sqrt(1 + 4 * (unity / pole) ** 2)) / (2 * (1 / pole) ** 2)
    crossover = math.sqrt(x)
    found, margin = measure.unity_and_margin(FREQUENCY, loop)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / pole)), abs=0.2)


def turned(loop):
    # a whole turn of phase between 10 kHz and 1 MHz, magnitude unchanged
    return loop * numpy.exp(2j * math.pi / (1 + (1e5 / FREQUENCY) ** 2))


@pytest.mark.parametrize("pole", [150e6, 40e6])
def test_margin_of_a_loop_turned_a_whole_turn_at_low_frequency(pole):
    loop = with_dominant_pole(50e6, pole, 1e15)
    _, straight = measure.unity_and_margin(FREQUENCY, loop)
    _, margin = measure.unity_and_margin(FREQUENCY, turned(loop))
    assert margin == pytest.approx(straight, abs=0.01)
    assert margin < 90


def test_low_margin_is_read_low_and_a_leading_loop_fails():
    loop = with_dominant_pole(50e6, 40e6, 1e15)
    _, margin = measure.unity_and_margin(FREQUENCY, turned(loop))
    assert 40 < margin < 60
    with pytest.raises(ValueError, match="leads"):
        measure.unity_and_margin(FREQUENCY, numpy.conj(loop) * numpy.exp(-0.5j * math.pi))


def test_positive_feedback_and_no_crossover_fail():
    loop = with_dominant_pole(50e6, 150e6, 1e15)
    with pytest.raises(ValueError):
        measure.unity_and_margin(FREQUENCY, -loop)
    with pytest.raises(ValueError):
        measure.unity_and_margin(FREQUENCY[:80], loop[:80])


@pytest.mark.parametrize("poles", [(200e6, 600e6), (600e6, 200e6)])
def test_fit_returns_the_poles_it_was_given_lower_first(poles):
    loop = with_dominant_pole(40e6, *poles)
    unity, _ = measure.unity_and_margin(FREQUENCY, loop)
    fitted = measure.fit_loop(FREQUENCY, loop, unity / 10, 3 * unity)
    assert fitted[0] == pytest.approx(40e6, rel=1e-3)
    assert fitted[1] == pytest.approx(200e6, rel=1e-3)
    assert fitted[2] == pytest.approx(600e6, rel=1e-3)
    assert fitted[3] < 0.01 and fitted[4] < 0.05


@pytest.mark.parametrize("poles", [(300e6, 300e6), (280e6, 330e6)])
def test_fit_finds_poles_that_lie_together(poles):
    loop = with_dominant_pole(40e6, *poles)
    unity, _ = measure.unity_and_margin(FREQUENCY, loop)
    fitted = measure.fit_loop(FREQUENCY, loop, unity / 10, 3 * unity)
    assert fitted[0] == pytest.approx(40e6, rel=1e-3)
    assert fitted[1] == pytest.approx(poles[0], rel=1e-2)
    assert fitted[2] == pytest.approx(poles[1], rel=1e-2)
    assert fitted[3] < 0.01 and fitted[4] < 0.05


def test_fit_of_a_resonant_pair_ends_on_a_double_pole():
    # Two poles as a complex pair (Q = 0.6) have no real-pole fit better
    # than the double pole; a fit in the poles themselves stalls short of it.
    s = 2j * math.pi * FREQUENCY
    resonance = 2 * math.pi * 350e6
    pair = 1 + s / (resonance * 0.6) + (s / resonance) ** 2
    loop = with_dominant_pole(60e6, 1e15, 1e15) / pair
    unity, _ = measure.unity_and_margin(FREQUENCY, loop)
    fitted = measure.fit_loop(FREQUENCY, loop, unity / 10, 3 * unity)
    assert fitted[1] == pytest.approx(fitted[2], rel=1e-2)
    assert fitted[0] == pytest.approx(60e6, rel=2e-2)


def test_fit_with_too_few_points_fails():
    loop = with_dominant_pole(40e6, 200e6, 600e6)
    with pytest.raises(ValueError):
        measure.fit_loop(FREQUENCY, loop, 40e6, 45e6)
