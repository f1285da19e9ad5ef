"""The output averaged over each code period, and what is left of it after a fit to the codes."""

import numpy as np

from cenrad import spectrum

TAPS = 3


def period_averages(time, value, starts, period):
    """Mean of the output over [start, start + period] for every start, by the
    trapezoid rule on the record's own time points and the two ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise spectrum.SpectrumError("the record needs matching time and value columns")
    if not np.all(np.isfinite(value)):
        raise spectrum.SpectrumError("a value is not finite")
    if period <= 0:
        raise spectrum.SpectrumError(f"a period of {period:g} s")
    # The record's last point is the bench's stop time, which rounding can put a hair
    # before the end of the last period.
    slack = 1e-6 * period
    averages = []
    for start in starts:
        stop = start + period
        if start < time[0] - slack or stop > time[-1] + slack:
            raise spectrum.SpectrumError(
                f"the period from {start:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)"
            )
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        averages.append(np.trapezoid(np.interp(grid, time, value), grid) / period)
    return np.array(averages)


def tap_matrix(codes, first):
    """Columns of the code, the code before it, the one before that, and a constant,
    one row for each code from place `first` of the list on."""
    codes = np.asarray(codes, dtype=float)
    if first < TAPS - 1:
        raise spectrum.SpectrumError(f"a {TAPS}-tap fit needs {TAPS - 1} codes before the first one fitted")
    rows = np.arange(first, len(codes))
    columns = [codes[rows - tap] for tap in range(TAPS)]
    return np.column_stack(columns + [np.ones(len(rows))])


def tap_fit(averages, codes, first):
    """Least-squares weights of the three taps and the offset, fitted to the averages of
    codes[first:]; averages holds one value for each of those codes."""
    averages = np.asarray(averages, dtype=float)
    matrix = tap_matrix(codes, first)
    if averages.shape != (len(matrix),):
        raise spectrum.SpectrumError(f"{averages.size} period averages for {len(matrix)} codes")
    if len(matrix) <= matrix.shape[1]:
        raise spectrum.SpectrumError(f"{len(matrix)} periods cannot fit {matrix.shape[1]} weights")
    weights, _, rank, _ = np.linalg.lstsq(matrix, averages, rcond=None)
    if rank < matrix.shape[1]:
        raise spectrum.SpectrumError("the codes do not tell the taps apart")
    return weights


def period_error(averages, codes, first, skip):
    """The averages less the three-tap fit, for every code from place `first` on.

    The weights are fitted to the codes from place first + skip on. The first `skip`
    codes after the reset carry the start of the record, not the sine, so they are kept
    out of the fit and their error is taken as zero, which keeps the record whole for
    its transform.
    """
    averages = np.asarray(averages, dtype=float)
    if not 0 <= skip < len(averages):
        raise spectrum.SpectrumError(f"cannot leave {skip} of {len(averages)} periods out")
    weights = tap_fit(averages[skip:], codes, first + skip)
    error = averages - tap_matrix(codes, first) @ weights
    error[:skip] = 0.0
    return error


def period_error_spectrum(averages, codes, first, skip, cycles):
    """Power of the averages' fundamental, and the error's power in every bin from 1 to
    N/2 with the fundamental's bin cleared."""
    averages = np.asarray(averages, dtype=float)
    spectrum.sfdr_db(averages, cycles)  # refuses a record that does not hold the sine
    signal = np.abs(np.fft.rfft(averages)[cycles]) ** 2
    power = np.abs(np.fft.rfft(period_error(averages, codes, first, skip))) ** 2
    power[0] = 0
    power[cycles] = 0
    return signal, power


def period_error_sfdr_db(averages, codes, first, skip, cycles):
    """SFDR in dB of the averages less the three-tap fit: the record's fundamental
    against the error's largest spur."""
    signal, power = period_error_spectrum(averages, codes, first, skip, cycles)
    spur = np.max(power)
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spur))


def period_error_spur_bin(averages, codes, first, skip, cycles):
    """Bin of the error's largest spur, for reports."""
    _, power = period_error_spectrum(averages, codes, first, skip, cycles)
    return int(np.argmax(power))


def period_error_rms(averages, codes, first, skip):
    """rms of the averages less the three-tap fit, over the periods that the fit saw."""
    error = period_error(averages, codes, first, skip)[skip:]
    return float(np.sqrt(np.mean(error ** 2)))


def period_error_harmonic_db(averages, codes, first, skip, cycles, order=3):
    """The error's power at harmonic `order` of the fundamental, in dB under the
    record's fundamental. A harmonic past N/2 folds back, as sampling folds it."""
    signal, power = period_error_spectrum(averages, codes, first, skip, cycles)
    count = len(np.asarray(averages))
    place = (order * cycles) % count
    place = min(place, count - place)
    if power[place] <= 0:
        return float("inf")
    return float(10 * np.log10(signal / power[place]))
