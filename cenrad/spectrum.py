"""SFDR of a coherently sampled sine."""

import numpy as np


class SpectrumError(ValueError):
    pass


def sfdr_db(samples, cycles):
    """SFDR in dB of a record holding exactly `cycles` periods of one sine.

    The signal sits in one bin, so no window is used. Every other bin from 1 to N/2
    counts as a spur; DC does not.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise SpectrumError("need at least eight samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles do not fit below Nyquist in {count} samples")
    if np.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same codes")

    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = power[cycles]
    if signal <= 0:
        raise SpectrumError("no signal in the sine's bin")
    spurs = np.delete(power[1:], cycles - 1)
    spur = np.max(spurs)
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spur))


def worst_spur_bin(samples, cycles):
    """Bin of the largest spur, for reports."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0
    power[cycles] = 0
    return int(np.argmax(power))


def endpoint_error(samples, codes):
    """The samples less the ideal codes on their own line.

    The line's gain and offset come from a least-squares fit of the samples to the
    codes, so only the circuit's own error is left, not the codes' rounding.
    """
    samples = np.asarray(samples, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if samples.shape != codes.shape or samples.ndim != 1:
        raise SpectrumError(f"{samples.size} samples for {codes.size} codes")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    if np.ptp(codes) == 0:
        raise SpectrumError("the codes do not move")
    gain, offset = np.polyfit(codes, samples, 1)
    return samples - (gain * codes + offset)


def error_spectrum(samples, codes, cycles):
    """Power of the fundamental of the samples, and the error's power in every bin
    from 1 to N/2 with the fundamental's bin cleared."""
    error = endpoint_error(samples, codes)
    sfdr_db(samples, cycles)  # refuses a record that does not hold the sine
    signal = np.abs(np.fft.rfft(np.asarray(samples, dtype=float))[cycles]) ** 2
    power = np.abs(np.fft.rfft(error)) ** 2
    power[0] = 0
    power[cycles] = 0
    return signal, power


def error_sfdr_db(samples, codes, cycles):
    """SFDR in dB of the circuit's own error: the record's fundamental against the
    largest spur of the samples less the ideal codes on the fitted line."""
    signal, power = error_spectrum(samples, codes, cycles)
    spur = np.max(power)
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spur))


def error_spur_bin(samples, codes, cycles):
    """Bin of the error's largest spur, for reports."""
    _, power = error_spectrum(samples, codes, cycles)
    return int(np.argmax(power))


# Kaiser window for records whose tone is not coherent. At beta 20 its highest
# sidelobe sits near -150 dB and its main lobe reaches to 6.5 bins either side.
KAISER_BETA = 20.0
KAISER_LOBE_BINS = 7


def tone_sfdr_db(samples, cycles):
    """SFDR in dB of one tone of `cycles` periods in the record, whole or not.

    With a whole number of cycles the tone and every spur sit in bins, so no window is
    used, and the bins from 1 to N/2 other than the tone's are the spurs, as in
    sfdr_db (a common factor of cycles and N is allowed). Otherwise the record is
    windowed with a Kaiser window, and the bins within KAISER_LOBE_BINS of DC and of
    the tone are left out. Harmonics fold into the band as they fall.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 64:
        raise SpectrumError("need a record of at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    cycles = float(cycles)
    if not np.isfinite(cycles):
        raise SpectrumError(f"cycles {cycles} is not finite")

    if cycles.is_integer():
        tone = int(cycles)
        if not 0 < tone < count / 2:
            raise SpectrumError(f"{tone} cycles do not fit below Nyquist in {count} samples")
        power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
        signal = power[tone]
        spurs = np.delete(power[1:], tone - 1)
    else:
        lobe = KAISER_LOBE_BINS
        if not lobe + 1 < cycles < count / 2 - lobe - 1:
            raise SpectrumError(f"{cycles:g} cycles sit too near DC or Nyquist in {count} samples")
        window = signal_windows().kaiser(count, KAISER_BETA, sym=False)
        power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
        centre = int(round(cycles))
        signal = np.max(power[centre - 1:centre + 2])
        keep = np.ones(len(power), dtype=bool)
        keep[:lobe + 1] = False
        keep[max(0, centre - lobe):centre + lobe + 1] = False
        spurs = power[keep]

    if signal <= 0:
        raise SpectrumError("no signal at the tone")
    spur = np.max(spurs)
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spur))


def signal_windows():
    from scipy.signal import windows

    return windows
