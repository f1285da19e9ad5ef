import math
import pathlib

import numpy as np
import pytest

from cenrad import nco, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_quarters_mirror_about_mid_scale():
    codes = nco.nco_codes(256, 256)
    assert codes[:64] == codes[127:63:-1]
    assert all(a + b == 1023 for a, b in zip(codes[:128], codes[128:]))
    assert min(codes[:128]) >= 512 and max(codes[128:]) <= 511


def test_codes_follow_a_rounded_sine_at_minus_one_dbfs():
    amplitude = 511.5 * 10 ** (-1 / 20)
    codes = nco.nco_codes(256, 256)
    for step, code in enumerate(codes):
        assert code == math.floor(512 + amplitude * math.sin(2 * math.pi * (step + 0.5) / 256))
    assert max(codes) == 967 and min(codes) == 56


def test_first_codes_of_the_bench_sine():
    # fcw 1280 steps 5 table entries a clock: 5 cycles in 256 codes
    codes = nco.nco_codes(1280, 256)
    assert codes[:4] == [517, 573, 628, 681]
    assert codes[51:53] == [506, 562]
    assert spectrum.sfdr_db(np.array(codes, float), 5) > 66


def test_phase_wraps_modulo_two_to_the_sixteen():
    assert nco.nco_codes(0xFFFF, 3, phase=2) == [nco.code_at(2), nco.code_at(1), nco.code_at(0)]
    assert nco.nco_codes(40000, 2) == [nco.code_at(0), nco.code_at(40000)]


def test_only_the_top_eight_phase_bits_count():
    assert nco.code_at(0x48FF) == nco.code_at(0x4800) != nco.code_at(0x4900)


@pytest.mark.parametrize("fcw, samples", [(-1, 4), (1 << 16, 4), (1280, -1)])
def test_bad_words_fail(fcw, samples):
    with pytest.raises(ValueError):
        nco.nco_codes(fcw, samples)


def test_phase_out_of_range_fails():
    with pytest.raises(ValueError):
        nco.code_at(1 << 16)


def test_committed_table_is_current():
    assert (ROOT / nco.TABLE_PATH).read_text() == nco.table_text()
