import numpy as np
import pytest

from cenrad import spectrum, stimulus

N, CYCLES = 256, 5
PHASE = 2 * np.pi * CYCLES * np.arange(N) / N


@pytest.mark.parametrize("level_db", [30.0, 60.0, 75.0])
def test_harmonic_of_known_level(level_db):
    samples = np.sin(PHASE) + 10 ** (-level_db / 20) * np.sin(3 * PHASE + 0.4)
    assert spectrum.sfdr_db(samples, CYCLES) == pytest.approx(level_db, abs=0.01)


def test_largest_of_two_spurs_in_either_order():
    low, high = 10 ** (-70 / 20), 10 ** (-64 / 20)
    first = np.sin(PHASE) + high * np.sin(2 * PHASE) + low * np.sin(3 * PHASE)
    second = np.sin(PHASE) + low * np.sin(2 * PHASE) + high * np.sin(3 * PHASE)
    assert spectrum.sfdr_db(first, CYCLES) == pytest.approx(64, abs=0.01)
    assert spectrum.sfdr_db(second, CYCLES) == pytest.approx(64, abs=0.01)
    assert spectrum.worst_spur_bin(first, CYCLES) == 2 * CYCLES
    assert spectrum.worst_spur_bin(second, CYCLES) == 3 * CYCLES


def test_offset_and_sign_do_not_matter():
    samples = np.sin(PHASE) + 0.01 * np.sin(2 * PHASE)
    assert spectrum.sfdr_db(-samples + 3.0, CYCLES) == pytest.approx(40, abs=0.01)


def test_ideal_ten_bit_sine_codes():
    # a rounded 256-sample sine at -1 dBFS sits near 69.5 dB
    value = spectrum.sfdr_db(stimulus.sine_codes(), CYCLES)
    assert 67 < value < 72


def test_wrong_cycle_count_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(np.sin(PHASE), 4)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(np.sin(PHASE), 200)


def test_non_finite_sample_is_refused():
    samples = np.sin(PHASE)
    samples[3] = np.inf
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sfdr_db(samples, CYCLES)


CODES = np.array(stimulus.sine_codes())
IDEAL = (CODES - 511.5) / 1024


def fundamental(samples):
    return 2 * np.abs(np.fft.rfft(samples)[CYCLES]) / N


@pytest.mark.parametrize("level_db", [60.0, 80.0])
def test_error_spur_of_known_level_against_the_fundamental(level_db):
    spur = fundamental(IDEAL) * 10 ** (-level_db / 20)
    samples = 1.02 * IDEAL + 0.003 + spur * np.sin(3 * PHASE + 0.4)
    # the gain moves the fundamental by 0.17 dB, the offset does nothing
    expected = level_db + 20 * np.log10(1.02)
    assert spectrum.error_sfdr_db(samples, CODES, CYCLES) == pytest.approx(expected, abs=0.05)
    assert spectrum.error_spur_bin(samples, CODES, CYCLES) == 3 * CYCLES


def test_error_sfdr_ignores_the_codes_rounding():
    # the rounded codes alone give 67 dB; their own error is nil
    assert spectrum.sfdr_db(IDEAL, CYCLES) < 70
    assert spectrum.error_sfdr_db(IDEAL, CODES, CYCLES) > 200


def test_largest_error_spur_in_either_order():
    low, high = fundamental(IDEAL) * 10 ** (-90 / 20), fundamental(IDEAL) * 10 ** (-75 / 20)
    first = IDEAL + high * np.sin(2 * PHASE) + low * np.sin(7 * PHASE)
    second = IDEAL + low * np.sin(2 * PHASE) + high * np.sin(7 * PHASE)
    assert spectrum.error_sfdr_db(first, CODES, CYCLES) == pytest.approx(75, abs=0.05)
    assert spectrum.error_sfdr_db(second, CODES, CYCLES) == pytest.approx(75, abs=0.05)
    assert spectrum.error_spur_bin(first, CODES, CYCLES) == 2 * CYCLES
    assert spectrum.error_spur_bin(second, CODES, CYCLES) == 7 * CYCLES


def test_error_of_a_record_against_the_wrong_codes_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.error_sfdr_db(IDEAL[:-1], CODES, CYCLES)
    garbled = IDEAL.copy()
    garbled[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.error_sfdr_db(garbled, CODES, CYCLES)


RECORD = 8192
TIME = np.arange(RECORD)


def tone(cycles, phase=0.0):
    return np.sin(2 * np.pi * cycles * TIME / RECORD + phase)


@pytest.mark.parametrize("level_db", [50.0, 80.0, 110.0])
def test_tone_sfdr_of_a_harmonic_off_the_bins(level_db):
    # tone and harmonic both sit a quarter bin off the grid, so scalloping cancels
    cycles = 401.25
    samples = tone(cycles) + 10 ** (-level_db / 20) * tone(3 * cycles, 0.3) + 2.0
    assert spectrum.tone_sfdr_db(samples, cycles) == pytest.approx(level_db, abs=0.3)


def test_tone_sfdr_picks_the_larger_spur_in_either_order():
    cycles = 777.4
    low, high = 10 ** (-95 / 20), 10 ** (-85 / 20)
    first = tone(cycles) + high * tone(2 * cycles) + low * tone(5 * cycles)
    second = tone(cycles) + low * tone(2 * cycles) + high * tone(5 * cycles)
    assert spectrum.tone_sfdr_db(first, cycles) == pytest.approx(85, abs=0.6)
    assert spectrum.tone_sfdr_db(second, cycles) == pytest.approx(85, abs=0.6)


def test_tone_sfdr_window_keeps_leakage_under_the_spurs():
    # without a window this tone leaks to about -40 dB a hundred bins away
    assert spectrum.tone_sfdr_db(tone(300.5), 300.5) > 140


def test_tone_sfdr_folds_a_harmonic_past_nyquist():
    cycles = 1500.3
    samples = tone(cycles) + 10 ** (-70 / 20) * tone(3 * cycles)
    assert spectrum.tone_sfdr_db(samples, cycles) == pytest.approx(70, abs=0.6)


def test_tone_sfdr_of_a_coherent_record_matches_sfdr_db():
    samples = np.sin(PHASE) + 10 ** (-60 / 20) * np.sin(3 * PHASE + 0.4)
    assert spectrum.tone_sfdr_db(np.tile(samples, 2), 2 * CYCLES) == pytest.approx(60, abs=0.01)
    assert spectrum.tone_sfdr_db(samples, CYCLES) == pytest.approx(spectrum.sfdr_db(samples, CYCLES), abs=1e-9)


def test_tone_sfdr_allows_repeated_codes_in_a_coherent_record():
    codes = np.tile(stimulus.sine_codes(), 16)
    assert spectrum.tone_sfdr_db(codes, 16 * CYCLES) == pytest.approx(spectrum.sfdr_db(stimulus.sine_codes(), CYCLES),
                                                                      abs=1e-6)


@pytest.mark.parametrize("samples, cycles", [
    (tone(401.25)[:32], 1.25), (tone(3.5), 3.5), (tone(4092.5), 4092.5), (tone(401.25), float("nan")),
    (np.zeros(RECORD), 401.25), (np.zeros(RECORD), 400), (tone(401), 5000),
])
def test_tone_sfdr_refuses_bad_records(samples, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr_db(samples, cycles)


def test_tone_sfdr_refuses_a_non_finite_sample():
    samples = tone(401.25)
    samples[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_sfdr_db(samples, 401.25)
