import numpy as np
import pytest

from cenrad import period, spectrum, stimulus

PERIOD = 2e-6
N, CYCLES = 256, 5
LEAD = 2
CODES = [512] * LEAD + stimulus.sine_codes(N, CYCLES)


def settling_record(codes, tau, glitch=None, points=400):
    """Output of a DAC that settles to each code with time constant tau from the
    moment its period starts; glitch maps a place in the list to an extra area in
    LSB times a period, put in as a 20 ns pulse 5 ns into the period (so that the
    trapezoid rule on the 5 ns grid reads its area exactly)."""
    glitch = glitch or {}
    time, value = [], []
    level = codes[0]
    for k, code in enumerate(codes):
        t = np.linspace(0, PERIOD, points, endpoint=False)
        v = code + (level - code) * np.exp(-t / tau)
        v = v + np.where((t > 4e-9) & (t < 21e-9), glitch.get(k, 0.0) * PERIOD / 20e-9, 0.0)
        time.append(k * PERIOD + t)
        value.append(v)
        level = v[-1]
    time.append([len(codes) * PERIOD])
    value.append([level])
    return np.concatenate(time), np.concatenate(value)


def starts(count):
    return [k * PERIOD for k in range(LEAD, count)]


def fundamental_power(values):
    return np.abs(np.fft.rfft(values)[CYCLES]) ** 2


def test_average_of_a_known_ramp():
    time = np.linspace(0, 10e-6, 11)
    averages = period.period_averages(time, 2 * time / 1e-6, [0.0, 3.3e-6], PERIOD)
    assert averages == pytest.approx([2.0, 8.6])


def test_period_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(spectrum.SpectrumError, match="outside the record"):
        period.period_averages(time, time, [9e-6], PERIOD)


def test_garbled_record_fails():
    time = np.linspace(0, 10e-6, 11)
    value = time.copy()
    value[4] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        period.period_averages(time, value, [0.0], PERIOD)


@pytest.mark.parametrize("tau", [50e-9, 150e-9])
def test_linear_settling_leaves_no_error(tau):
    # the period average of first-order settling is exactly linear in the code and the
    # code before it, whatever the time constant
    time, value = settling_record(CODES, tau)
    averages = period.period_averages(time, value, starts(len(CODES)), PERIOD)
    assert np.max(np.abs(period.period_error(averages, CODES, LEAD, 0))) < 1e-6
    assert period.period_error_sfdr_db(averages, CODES, LEAD, 0, CYCLES) > 150


@pytest.mark.parametrize("area", [0.5, 2.0])
def test_one_glitch_of_known_area(area):
    # one period with extra area spreads evenly over every bin, a little less the share
    # that the fit's four columns take up
    place = LEAD + 100
    time, value = settling_record(CODES, 100e-9, {place: area})
    averages = period.period_averages(time, value, starts(len(CODES)), PERIOD)
    clean = np.array(stimulus.sine_codes(N, CYCLES), dtype=float)
    amplitude = np.abs(np.sum(clean * np.exp(-2j * np.pi * CYCLES * np.arange(N) / N)))
    expected = 20 * np.log10(amplitude / area)
    assert period.period_error_sfdr_db(averages, CODES, LEAD, 0, CYCLES) == pytest.approx(expected, abs=0.3)
    assert period.period_error(averages, CODES, LEAD, 0)[place - LEAD] == pytest.approx(area, rel=0.03)


def test_code_dependent_glitch_against_a_linear_one():
    # a glitch in proportion to the code change is a delay and the fit takes it out;
    # one on bit 0's changes alone is not
    linear = {k: 0.01 * (CODES[k] - CODES[k - 1]) for k in range(LEAD, len(CODES))}
    bit0 = {k: 0.5 * ((CODES[k] ^ CODES[k - 1]) & 1) for k in range(LEAD, len(CODES))}
    results = []
    for glitch in (linear, bit0):
        time, value = settling_record(CODES, 100e-9, glitch)
        averages = period.period_averages(time, value, starts(len(CODES)), PERIOD)
        results.append(period.period_error_sfdr_db(averages, CODES, LEAD, 0, CYCLES))
    assert results[0] > 150
    assert results[1] < 90


@pytest.mark.parametrize("skip", [0, 3])
def test_start_of_the_record_left_out(skip):
    # a start-up error in the first periods counts unless it is left out
    time, value = settling_record(CODES, 100e-9, {LEAD: 40.0, LEAD + 1: -30.0, LEAD + 2: 20.0})
    averages = period.period_averages(time, value, starts(len(CODES)), PERIOD)
    error = period.period_error(averages, CODES, LEAD, skip)
    figure = period.period_error_sfdr_db(averages, CODES, LEAD, skip, CYCLES)
    if skip:
        assert np.all(error[:skip] == 0)
        assert figure > 150
    else:
        assert figure < 70


def test_error_spur_bin_of_a_known_tone():
    clean = np.array(stimulus.sine_codes(N, CYCLES), dtype=float)
    averages = clean + 0.2 * np.cos(2 * np.pi * 17 * np.arange(N) / N)
    assert period.period_error_spur_bin(averages, CODES, LEAD, 0, CYCLES) == 17


def test_wrong_counts_fail():
    clean = np.array(stimulus.sine_codes(N, CYCLES), dtype=float)
    with pytest.raises(spectrum.SpectrumError, match="period averages"):
        period.period_error(clean[:-1], CODES, LEAD, 0)
    with pytest.raises(spectrum.SpectrumError, match="codes before"):
        period.period_error(clean, CODES[LEAD - 1:], 1, 0)
    with pytest.raises(spectrum.SpectrumError, match="leave"):
        period.period_error(clean, CODES, LEAD, N)



@pytest.mark.parametrize("scale", [1.0, 2e-3])
def test_rms_of_one_glitch(scale):
    # 2 LSB of area in one period of 256, in the record's own units
    time, value = settling_record(CODES, 100e-9, {LEAD + 100: 2.0})
    averages = period.period_averages(time, scale * value, starts(len(CODES)), PERIOD)
    assert period.period_error_rms(averages, CODES, LEAD, 0) == pytest.approx(scale * 2.0 / np.sqrt(N), rel=0.03)


def test_rms_leaves_out_the_start():
    time, value = settling_record(CODES, 100e-9, {LEAD: 40.0, LEAD + 150: 2.0})
    averages = period.period_averages(time, value, starts(len(CODES)), PERIOD)
    assert period.period_error_rms(averages, CODES, LEAD, 2) == pytest.approx(2.0 / np.sqrt(N - 2), rel=0.03)
