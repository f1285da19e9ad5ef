"""Settled samples, settling time, function error and supply power of a transient."""

import numpy as np

from cenrad import stimulus

LSB_V = 1.0 / stimulus.CODES
STEP_TOLERANCE = 0.05


class SettlingError(ValueError):
    pass


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise SettlingError(f"the record ({time[0]:.4g} s to {time[-1]:.4g} s) does not reach {when:.4g} s")
    return float(np.interp(when, time, value))


def settled_samples(time, value, count):
    """The output just before each code of a list gives way to the next."""
    return np.array([value_at(time, value, stimulus.sample_time(k)) for k in range(count)])


def settling_time(time, value, start, window, final, band):
    """Time from `start` after which the output stays within `band` of `final`.

    Only the window from start to start + window is read. An output still outside the
    band at the window's end returns the whole window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or start + window > time[-1]:
        raise SettlingError("the settling window lies outside the record")
    inside = (time >= start) & (time <= start + window)
    if np.count_nonzero(inside) < 2:
        raise SettlingError("fewer than two points in the settling window")
    t = time[inside]
    error = np.abs(value[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return float(window)
    # crossing back into the band between the last point outside and the next
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def code_changes(codes):
    """Each change of code in a list: its place, and the last place that holds the code."""
    for k in range(1, len(codes)):
        if codes[k] == codes[k - 1]:
            continue
        last = k
        while last + 1 < len(codes) and codes[last + 1] == codes[k]:
            last += 1
        yield k, last


def step_sizes(time, value, codes):
    """Check that every change of code in a step list moves the output as far as it
    should, and return the record's own LSB.

    The record's LSB is the slope of a line through the settled samples against the
    codes, and it must lie within STEP_TOLERANCE of the nominal LSB. Each step, from
    the settled sample before it to the one that ends its hold, must then lie within
    STEP_TOLERANCE of its code change times that LSB. Otherwise a flat output, or one
    that moves a few LSB, would settle at once.
    """
    codes = np.asarray(codes)
    if np.ptp(codes) == 0:
        raise SettlingError("the list has no change of code")
    levels = settled_samples(time, value, len(codes))
    lsb = float(np.polyfit(codes, levels, 1)[0])
    if abs(lsb / LSB_V - 1) > STEP_TOLERANCE:
        raise SettlingError(
            f"the record's LSB is {lsb * 1e3:.4g} mV, not within {STEP_TOLERANCE:.0%} of {LSB_V * 1e3:.4g} mV"
        )
    for k, last in code_changes(codes):
        expected = (codes[k] - codes[k - 1]) * lsb
        moved = levels[last] - levels[k - 1]
        if abs(moved - expected) > STEP_TOLERANCE * abs(expected):
            raise SettlingError(
                f"the step from code {codes[k - 1]} to {codes[k]} moved {moved / lsb:.4g} LSB, "
                f"not {codes[k] - codes[k - 1]}"
            )
    return lsb


def step_settling(time, value, codes=None, band_lsb=0.5):
    """Worst settling time, in seconds, over every change of code in a step list.

    The final value of each step is the sample that ends its hold, so a code must be
    held for at least two periods (the window is one period). The steps' sizes are
    checked first (step_sizes).
    """
    codes = stimulus.STEP_CODES if codes is None else codes
    step_sizes(time, value, codes)
    worst = None
    for k, last in code_changes(codes):
        if last == k:
            raise SettlingError(f"code {codes[k]} at place {k} is held for one period only")
        final = value_at(time, value, stimulus.sample_time(last))
        took = settling_time(time, value, stimulus.update_time(k), stimulus.PERIOD, final, band_lsb * LSB_V)
        worst = took if worst is None else max(worst, took)
    if worst is None:
        raise SettlingError("the list has no change of code")
    return worst


def endpoint_error(codes, samples):
    """Largest distance, in LSB, of the settled samples from the line through the
    samples of the lowest and the highest code of the list."""
    codes = np.asarray(codes)
    samples = np.asarray(samples, dtype=float)
    low, high = int(np.argmin(codes)), int(np.argmax(codes))
    if codes[high] == codes[low]:
        raise SettlingError("the list needs two different codes")
    lsb = (samples[high] - samples[low]) / (codes[high] - codes[low])
    if lsb <= 0:
        raise SettlingError(f"the output falls as the code rises (LSB {lsb:.4g} V)")
    line = samples[low] + (codes - codes[low]) * lsb
    error = (samples - line) / lsb
    index = int(np.argmax(np.abs(error)))
    return float(abs(error[index])), int(codes[index])


def average_power(time, voltage, current, start, stop):
    """Mean power, in watts, drawn from a source over [start, stop].

    current is the source's own branch current (ngspice's i(v...)), which is negative
    while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SettlingError("the power window lies outside the record")
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, power), grid) / (stop - start))
