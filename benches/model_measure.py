#!/usr/bin/env python3
# ==========================================================================
# model_measure.py         Waveform and loop-gain measurements
# ==========================================================================

import math
from pathlib import Path

import numpy


# ---- Data files -----------------------------------------------------------------

def read_columns(path, count):
    """Columns of a whitespace table of numbers. ngspice's wrdata writes a
    time column beside every vector, so a file of two vectors has four."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise ValueError(f"{path}, line {number}: {len(fields)} columns, expected {count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows of data")
    table = numpy.array(rows).T
    if numpy.any(numpy.diff(table[0]) < 0):
        raise ValueError(f"{path}: the first column does not increase")
    return table


# ---- Time-domain figures -----------------------------------------------------

def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(numpy.interp(when, time, signal))


def rising_crossing(time, signal, level, after):
    """First time after 'after' that the signal rises through level,
    linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = signal[index - 1], signal[index]
        if low < level <= high:
            share = (level - low) / (high - low)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise ValueError(f"the signal never rises through {level:g} after {after:.4g} s")


def falling_crossing(time, signal, level, after):
    return rising_crossing(time, -numpy.asarray(signal), -level, after)


def settling_time(time, signal, start, end, final, band):
    """Time from start to the last entry into final +- band, within start
    to end. The entry is interpolated between the two points around it."""
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    t = time[inside]
    error = numpy.abs(signal[inside] - final)
    if error[-1] > band:
        raise ValueError(f"the signal is still {error[-1]:.3g} from its final value at {t[-1]:.4g} s")
    outside = numpy.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def slopes(time, signal, start, end, window):
    """Slopes across 'window' seconds on a grid of an eighth of it, and the
    grid, so that single steps of the simulator do not count."""
    grid = numpy.arange(start, end - window, window / 8)
    if len(grid) < 3:
        raise ValueError(f"the span {start:.4g} to {end:.4g} s is too short for a {window:.3g} s window")
    values = numpy.interp(grid, time, signal)
    later = numpy.interp(grid + window, time, signal)
    return grid, (later - values) / window


def charge_sharing(time, signal, flip, span, window):
    """Time and value where the charge sharing at the flip edge ends: the
    first minimum of the slope's magnitude after its steepest point within
    'span' of the flip edge. The output then leaves it as the OTA's current
    builds up."""
    grid, slope = slopes(time, signal, flip, flip + span, window)
    magnitude = numpy.abs(slope)
    steepest = int(numpy.argmax(magnitude))
    for index in range(steepest + 1, len(magnitude) - 1):
        if magnitude[index] <= magnitude[index + 1]:
            return float(grid[index]), float(numpy.interp(grid[index], time, signal))
    raise ValueError(f"the slope has no minimum within {span:.3g} s of the flip edge")


def slew_rate(time, signal, start, end, window):
    """Largest magnitude of the slope between start and end."""
    _, slope = slopes(time, signal, start, end, window)
    return float(numpy.max(numpy.abs(slope)))


# ---- Loop gain ----------------------------------------------------------------------

def unity_and_margin(frequency, loop):
    """Frequency where |T| first falls through 1, interpolated in log-log,
    and the phase margin there, 180 degrees plus the phase of T at that
    frequency, wrapped into one turn. T must be positive at the lowest
    frequency (negative feedback) and must lag at crossover."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise ValueError("the loop gain needs two or more points, as many as frequencies")
    if loop[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency")
    magnitude = numpy.abs(loop)
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1.0 > magnitude[index]:
            a, b = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = a / (a - b)
            log_f = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            unity = math.exp(log_f)

            # phase between the two points, taken the short way round
            before, after = numpy.degrees(numpy.unwrap(numpy.angle(loop[index - 1:index + 1])))
            at_unity = before + share * (after - before)
            wrapped = (at_unity + 180.0) % 360.0 - 180.0
            if wrapped > 0:
                raise ValueError("the loop gain leads at crossover")
            return unity, 180.0 + wrapped
    raise ValueError("|T| never falls through 1")


def three_pole_gain(frequency, unity, pole2, pole3):
    """wu/s / ((1 + s/w2)(1 + s/w3)), every argument in Hz."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return (2 * math.pi * unity / s) / ((1 + s / (2 * math.pi * pole2)) * (1 + s / (2 * math.pi * pole3)))


def fit_loop(frequency, loop, low, high):
    """Fit wu/s/((1 + s/w2)(1 + s/w3)) to T between low and high, by least
    squares on the complex logarithm (gain in nepers, phase in radians).
    Returns the three frequencies in Hz, the lower pole first, and the
    largest error of the fit in dB and degrees."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    band = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(band) < 6:
        raise ValueError(f"fewer than six points of T between {low:.4g} and {high:.4g} Hz")
    f = frequency[band]
    measured = numpy.log(numpy.abs(loop[band])) + 1j * numpy.unwrap(numpy.angle(loop[band]))

    # The poles enter as the denominator 1 + b1 s + b2 s^2 with
    # b2 = share b1^2/4, so that share runs from 0 (one pole far off) to 1
    # (a double pole). In the poles themselves the fit is singular where
    # they meet, and a loop whose best fit is a double pole stalled short of it.
    def poles(parameters):
        unity, b1, share = math.exp(parameters[0]), math.exp(parameters[1]), 1 / (1 + math.exp(-parameters[2]))
        root = b1 * math.sqrt(1 - share)
        first = 2 / (b1 + root) / (2 * math.pi)
        second = 2 / (b1 - root) / (2 * math.pi) if b1 - root > 1e-3 * b1 else first
        return unity, first, second

    def error(parameters):
        s = 2j * math.pi * f
        unity, b1, share = math.exp(parameters[0]), math.exp(parameters[1]), 1 / (1 + math.exp(-parameters[2]))
        model = 2 * math.pi * unity / s / (1 + b1 * s + share * b1 * b1 / 4 * s * s)
        fitted = numpy.log(numpy.abs(model)) + 1j * numpy.unwrap(numpy.angle(model))
        # Phase is matched modulo a whole turn.
        offset = 2 * math.pi * round((measured.imag[0] - fitted.imag[0]) / (2 * math.pi))
        difference = measured - fitted - 1j * offset
        return numpy.concatenate([difference.real, difference.imag])

    # Gauss-Newton with a numerical Jacobian, from the crossover and a double
    # pole at five times it, with the poles near, apart and far apart; the
    # start with the least error is kept.
    unity_guess, _ = unity_and_margin(frequency, loop)
    best = None
    for share in (0.95, 0.5, 0.05):
        parameters = numpy.array([math.log(unity_guess), math.log(2 / (2 * math.pi * 5 * unity_guess)),
                                  math.log(share / (1 - share))])
        for _ in range(200):
            residual = error(parameters)
            jacobian = numpy.empty((len(residual), 3))
            for column in range(3):
                shifted = parameters.copy()
                shifted[column] += 1e-7
                jacobian[:, column] = (error(shifted) - residual) / 1e-7
            step, *_ = numpy.linalg.lstsq(jacobian, -residual, rcond=None)
            step = numpy.clip(step, -0.3, 0.3)
            parameters = parameters + step
            if numpy.max(numpy.abs(step)) < 1e-10:
                break
        cost = float(numpy.sum(error(parameters) ** 2))
        if best is None or cost < best[0]:
            best = (cost, parameters)
    unity, first, second = poles(best[1])
    residual = error(best[1])
    half = len(residual) // 2
    gain_db = float(numpy.max(numpy.abs(residual[:half])) * 20 / math.log(10))
    phase_deg = float(numpy.degrees(numpy.max(numpy.abs(residual[half:]))))
    return float(unity), float(first), float(second), gain_db, phase_deg
