import math
import pathlib
import random

import numpy as np
import pytest

from cenrad import nco, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
QUARTER = 1 << 22
STEP = 1 << 16


def test_interface():
    assert nco.PHASE_BITS == 24 and nco.RESET_CODE == 512 and nco.RELEASE_SLOTS == 2
    assert nco.TABLE_SIZE == 64 and len(nco.quarter_table()) == 64


def test_codes_at_the_quarters():
    codes = nco.nco_codes(STEP, 256)
    assert codes[0] == 512 and codes[64] == 967 and codes[128] == 511 and codes[192] == 56
    assert max(codes) == 967 and min(codes) == 56


def test_codes_follow_a_real_sine_at_minus_one_dbfs():
    # one rounding to the nearest code about 511.5; the chord and the entries' own
    # rounding add at most 0.04 LSB
    amplitude = 511.5 * 10 ** (-1 / 20)
    generator = random.Random(7)
    for _ in range(2000):
        phase = generator.randrange(1 << 24)
        ideal = 511.5 + amplitude * math.sin(2 * math.pi * phase / (1 << 24))
        assert abs(nco.code_at(phase) - ideal) <= 0.54


def test_known_codes_at_a_table_step_a_clock():
    # fcw 2^16 lands on every table point; entry i is the sine at i / 256 of a cycle
    codes = nco.nco_codes(STEP, 8)
    assert codes == [512 + math.floor(nco.AMPLITUDE * math.sin(2 * math.pi * i / 256) + 1 / 512) for i in range(8)]
    assert codes[:4] == [512, 523, 534, 545]


def test_halves_mirror_about_mid_scale():
    for phase in (0, 1, 12345, QUARTER - 1, QUARTER, QUARTER + 77, (1 << 23) - 1):
        assert nco.code_at(phase) + nco.code_at(phase + (1 << 23)) == 1023


def test_quarter_end_is_mirrored_not_wrapped():
    points = nco.points()
    assert points[64] == nco.PEAK and points[64] > points[63]
    assert nco.code_at(QUARTER) == 512 + (nco.PEAK >> 8) == 967
    for distance in (1, 100, STEP // 2, STEP, 3 * STEP + 5):
        assert nco.code_at(QUARTER - distance) == nco.code_at(QUARTER + distance)
    # the last interval runs from entry 63 to the peak; a wrap to entry 0 would halve it
    middle = 63 * STEP + STEP // 2
    assert nco.code_at(middle) == 512 + ((points[63] + nco.PEAK) >> 9)
    assert nco.code_at(middle) >= 966


def test_interpolation_between_entries():
    points = nco.points()
    for index in (0, 10, 40, 62):
        low, high = points[index], points[index + 1]
        for fraction in (0, 1, STEP // 4, STEP // 2, STEP - 1):
            expected = ((low << 16) + (high - low) * fraction) >> 24
            assert nco.code_at(index * STEP + fraction) == 512 + expected
    # a quarter of the way from entry 10 lies between the two entries' codes
    assert nco.code_at(10 * STEP) < nco.code_at(10 * STEP + STEP // 4) < nco.code_at(11 * STEP)


def test_offset_is_added_to_the_top_of_the_phase():
    assert nco.nco_codes(1000, 50, offset=3) == nco.nco_codes(1000, 50, phase=3 << 16)
    assert nco.nco_codes(0, 1, offset=64) == [967]
    assert nco.nco_codes(0, 1, offset=128) == [511]
    assert nco.nco_codes(0, 1, offset=192) == [56]


def test_phase_wraps_modulo_two_to_the_twenty_four():
    assert nco.nco_codes((1 << 24) - 1, 3, phase=2) == [nco.code_at(2), nco.code_at(1), nco.code_at(0)]
    assert nco.nco_codes(1 << 23, 3) == [512, 511, 512]
    top = (1 << 24) - 1
    assert nco.nco_codes(0, 1, phase=top, offset=255) == [nco.code_at((top + (255 << 16)) & top)]


def test_period_of_a_word():
    assert nco.period(5 << 16) == 256 and nco.period(83 * 4096) == 4096 and nco.period(3355443) == 1 << 24


def test_coherent_word_of_the_model():
    codes = nco.nco_codes(83 * 4096, 1 << 16)
    assert spectrum.tone_sfdr_db(codes, 83 * 16) > 78


@pytest.mark.parametrize("arguments", [
    dict(fcw=-1, samples=4), dict(fcw=1 << 24, samples=4), dict(fcw=1280.0, samples=4),
    dict(fcw=True, samples=4), dict(fcw=1280, samples=-1), dict(fcw=1280, samples=4, phase=1 << 24),
    dict(fcw=1280, samples=4, offset=256), dict(fcw=1280, samples=4, offset=-1),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(ValueError):
        nco.nco_codes(**arguments)


@pytest.mark.parametrize("phase", [-1, 1 << 24, 0.5])
def test_phase_out_of_range_fails(phase):
    with pytest.raises(ValueError):
        nco.code_at(phase)


def test_period_of_word_zero_fails():
    with pytest.raises(ValueError):
        nco.period(0)


def test_committed_table_is_current():
    assert (ROOT / nco.TABLE_PATH).read_text() == nco.table_text()
