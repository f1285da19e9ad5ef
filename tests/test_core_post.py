import numpy as np
import pytest

from cenrad import post, rebuild

LSB = 60.9e-9
CODES = rebuild.set_codes() + post.CORE_CHECKS


def write_core(folder, current, codes=CODES):
    """The core bench's table from a current given for every code."""
    lines = ["v-sweep played idiff"]
    lines += [f"{index:.8e} {code:.8e} {current[code]:.10e}" for index, code in enumerate(codes)]
    (folder / "core.txt").write_text("\n".join(lines) + "\n")


def figures(folder, capsys):
    assert post.main(["core", "--dir", str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def ramp():
    return -31.2e-6 + np.arange(1024) * LSB


def test_a_heavy_msb_gives_its_step_at_mid_scale(tmp_path, capsys):
    current = ramp()
    current[512:] += 0.25 * LSB
    write_core(tmp_path, current)
    printed = figures(tmp_path, capsys)
    assert printed["dnl_lsb"] == pytest.approx(0.25, abs=2e-3)
    assert printed["dnl_code"] == 512
    assert printed["lsb_na"] == pytest.approx(LSB * 1e9, rel=2e-3)
    assert printed["rebuild_err_lsb"] < 1e-6


# Bit 5 turning off (at 64, 192, ...) carries -bit5, and the step at 512 msb - bit5.
@pytest.mark.parametrize("msb, bit5, worst, carry", [(0.4, 0.1, 0.3, 512), (0.1, 0.4, 0.4, 64)])
def test_the_larger_of_two_bit_errors_wins_in_either_order(tmp_path, capsys, msb, bit5, worst, carry):
    codes = np.arange(1024)
    current = ramp() + msb * LSB * ((codes >> 9) & 1) + bit5 * LSB * ((codes >> 5) & 1)
    write_core(tmp_path, current)
    printed = figures(tmp_path, capsys)
    assert printed["dnl_lsb"] == pytest.approx(worst, abs=3e-3)
    assert int(printed["dnl_code"]) % carry == 0


def test_a_pair_term_is_rebuilt(tmp_path, capsys):
    # bits 9 and 8 together carry 0.2 LSB more than apart
    codes = np.arange(1024)
    current = ramp() + 0.2 * LSB * ((codes >> 9) & (codes >> 8) & 1)
    write_core(tmp_path, current)
    printed = figures(tmp_path, capsys)
    assert printed["rebuild_err_lsb"] < 1e-6
    assert printed["dnl_code"] == 768


def test_a_check_code_off_the_rebuild_is_reported(tmp_path, capsys):
    current = ramp()
    played = current.copy()
    played[171] += 0.1 * LSB
    lines = ["v-sweep played idiff"]
    lines += [f"{index:.8e} {code:.8e} {played[code]:.10e}" for index, code in enumerate(CODES)]
    (tmp_path / "core.txt").write_text("\n".join(lines) + "\n")
    printed = figures(tmp_path, capsys)
    assert printed["rebuild_err_lsb"] == pytest.approx(0.1, abs=1e-3)
    assert printed["rebuild_err_code"] == 171


def test_a_current_that_falls_with_the_code_fails(tmp_path, capsys):
    write_core(tmp_path, -ramp())
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
    assert "falls" in capsys.readouterr().err


def test_codes_played_out_of_order_fail(tmp_path, capsys):
    write_core(tmp_path, ramp(), codes=CODES[::-1])
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
    assert "linearity set" in capsys.readouterr().err


def test_a_truncated_table_fails(tmp_path, capsys, cases):
    (tmp_path / "core.txt").write_text((cases / "core_truncated.txt").read_text())
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
    assert "12 rows" in capsys.readouterr().err


def test_a_missing_table_fails(tmp_path, capsys):
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
