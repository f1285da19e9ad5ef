"""Glitch areas of the whole circuit: each single bit up and down and the major carries.

The glitch bench (benches/model/glitch.sp) holds each code one code period. After the
reset codes every bit goes twice to the other side and back unmeasured, then each bit
leaves code 512 and returns, then each major carry goes up and back. An area of 1 LSB
is 1 LSB held for a whole period, about 122 fC into one virtual ground.
"""

import numpy as np

from cenrad import period, settling, stimulus

CODES, PLACES = stimulus.glitch_plan()
TRANSITIONS = [(CODES[k - 1], CODES[k]) for k in PLACES]
BITS = stimulus.BITS
CARRIES = stimulus.GLITCH_CARRIES


def codes():
    """Every code that the glitch deck plays, the reset codes first."""
    return list(CODES)


def steps():
    """The code step of each transition, new code less old."""
    return np.array([new - old for old, new in TRANSITIONS], dtype=float)


def areas(time, vout):
    """One signed area in LSB for each entry of TRANSITIONS: the output averaged over
    the code period that starts at the change, less the new code's settled level (its
    sample SAMPLE_LEAD before that period ends). The linear settling is still in it."""
    starts = [stimulus.update_time(k) for k in PLACES]
    averages = period.period_averages(time, vout, starts, stimulus.PERIOD)
    settled = np.array([settling.value_at(time, vout, stimulus.sample_time(k)) for k in PLACES])
    return (averages - settled) / settling.LSB_V


def index(old, new):
    return TRANSITIONS.index((old, new))


def single_bit(old, new):
    """The bit that a transition flips, or None where it flips more than one."""
    flipped = old ^ new
    if flipped & (flipped - 1):
        return None
    return flipped.bit_length() - 1


def bit_places(bit):
    """Places in TRANSITIONS of the bit's step up and of its step down."""
    up = next(j for j, (old, new) in enumerate(TRANSITIONS) if single_bit(old, new) == bit and new > old)
    down = next(j for j, (old, new) in enumerate(TRANSITIONS) if single_bit(old, new) == bit and new < old)
    return up, down


def settling_slope(values):
    """Area per code of step of the loop's linear settling, in LSB: the mean of bit 9's
    step up and its step down, each divided by its code step.

    A step of 512 codes settles with some 37 LSB of area at tt, against a switch charge
    of about one LSB, so this is the settling to within a few percent. The part of bit
    9's charge that changes sign with the step goes in with it, since nothing in these
    steps tells a charge in proportion to the code step from the settling.
    """
    values = np.asarray(values, dtype=float)
    up, down = bit_places(BITS - 1)
    return float((values[up] - values[down]) / (2 << (BITS - 1)))


def beyond_settling(values):
    """Each transition's area less settling_slope times its code step: the charge that
    the change put into the output, referred to bit 9's charge per code."""
    values = np.asarray(values, dtype=float)
    return values - settling_slope(values) * steps()


def weighted_slope(values):
    """Least-squares area per code of step over every transition, through zero.

    This is what a fit of the averages to the codes takes out: the linear settling
    together with the part of the charge that is in proportion to the code step, and
    so binary-weighted. Bits 8 and 9 carry most of the weight of the fit.
    """
    values = np.asarray(values, dtype=float)
    step = steps()
    return float(np.dot(values, step) / np.dot(step, step))


def non_binary(values):
    """Each transition's area less weighted_slope times its code step: the part of the
    charge that is not binary-weighted, which no fit to the codes takes out. A charge of
    any size in proportion to the code step gives zero here."""
    values = np.asarray(values, dtype=float)
    return values - weighted_slope(values) * steps()
