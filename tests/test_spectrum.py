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
