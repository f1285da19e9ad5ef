import numpy as np
import pytest

from cenrad import post, stimulus

LSB = 1.0 / 1024
PLAYED = stimulus.sine_logic_codes()
FIRST = stimulus.RESET_SLOTS
CYCLES = stimulus.SINE_CYCLES


def write_sine(folder, levels, wander=None):
    """sine.txt of a DAC whose output steps to levels[k] (in LSB about mid-scale) at
    each code's update time, on a 5 ns grid; wander(time) in LSB is added throughout."""
    stop = stimulus.stop_time(len(PLAYED))
    time = np.arange(0, stop + 1e-12, 5e-9)
    time[-1] = stop
    changes = np.array([stimulus.update_time(k) for k in range(len(PLAYED))])
    index = np.searchsorted(changes, time, side="right") - 1
    value = np.asarray(levels, dtype=float)[index]
    if wander is not None:
        value = value + wander(time)
    lines = ["time vout"] + [f"{t:.12e} {v * LSB:.12e}" for t, v in zip(time, value)]
    (folder / "sine.txt").write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    assert post.main(["sine", "--dir", str(folder)]) == 0
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# The expected figures are worked out here with a plain DFT and a line fitted in
# closed form, apart from the code under test.

def power(values):
    values = np.asarray(values, dtype=float)
    count = len(values)
    bins = np.arange(count // 2 + 1)
    kernel = np.exp(-2j * np.pi * np.outer(bins, np.arange(count)) / count)
    return np.abs(kernel @ (values - values.mean())) ** 2


def sfdr(values):
    spectrum = power(values)
    spurs = np.delete(spectrum[1:], CYCLES - 1)
    return 10 * np.log10(spectrum[CYCLES] / spurs.max())


def error_sfdr(values, codes):
    values, codes = np.asarray(values, dtype=float), np.asarray(codes, dtype=float)
    slope = np.sum((codes - codes.mean()) * (values - values.mean())) / np.sum((codes - codes.mean()) ** 2)
    error = values - values.mean() - slope * (codes - codes.mean())
    spectrum = power(error)
    spectrum[CYCLES] = 0
    return 10 * np.log10(power(values)[CYCLES] / spectrum.max())


def about_middle(codes):
    return np.asarray(codes, dtype=float) - 511.5


def test_the_tests_own_transform():
    phase = 2 * np.pi * CYCLES * np.arange(256) / 256
    assert sfdr(np.sin(phase) + 1e-3 * np.sin(3 * phase + 0.4)) == pytest.approx(60, abs=0.01)
    assert sfdr(np.sin(phase) + 1e-3 * np.sin(2 * np.pi * 2 * np.arange(256) / 256)) == pytest.approx(60, abs=0.01)


def test_ideal_output_through_the_post(tmp_path, capsys):
    write_sine(tmp_path, about_middle(PLAYED))
    figures = run(tmp_path, capsys)
    assert figures["sfdr_db"] == pytest.approx(sfdr(about_middle(PLAYED[FIRST:])), abs=0.01)
    assert figures["sfdr_error_db"] > 150
    # a step on the 5 ns grid puts 2.5 ns of the next code into each period
    assert figures["sfdr_period_error_db"] > 110
    assert figures["period_fit_left_out"] == post.SINE_START_PERIODS
    assert figures["glitch_rms_lsb"] < 0.01


@pytest.mark.parametrize("size", [0.5, 1.0])
def test_single_code_step_of_known_size(tmp_path, capsys, size):
    levels = about_middle(PLAYED) + size * (np.array(PLAYED) >= 700)
    write_sine(tmp_path, levels)
    figures = run(tmp_path, capsys)
    settled = levels[FIRST:]
    expected = error_sfdr(settled, PLAYED[FIRST:])
    assert 60 < expected < 80
    assert figures["sfdr_db"] == pytest.approx(sfdr(settled), abs=0.01)
    assert figures["sfdr_error_db"] == pytest.approx(expected, abs=0.05)
    # the three-tap fit has two more columns than the line, and takes a little more out
    assert figures["sfdr_period_error_db"] == pytest.approx(expected, abs=1.0)
    # the step less its own line, with the periods that the fit leaves out
    counted = np.array(PLAYED[FIRST + post.SINE_START_PERIODS:], dtype=float)
    step = size * (counted >= 700)
    slope = np.sum((counted - counted.mean()) * (step - step.mean())) / np.sum((counted - counted.mean()) ** 2)
    left = step - step.mean() - slope * (counted - counted.mean())
    assert figures["glitch_rms_lsb"] == pytest.approx(np.sqrt(np.mean(left ** 2)), rel=0.05)


def test_doubled_lsb(tmp_path, capsys):
    codes = np.array(PLAYED)
    levels = about_middle(codes + (codes & 1))
    write_sine(tmp_path, levels)
    figures = run(tmp_path, capsys)
    expected = error_sfdr(levels[FIRST:], codes[FIRST:])
    assert figures["sfdr_db"] == pytest.approx(sfdr(levels[FIRST:]), abs=0.01)
    assert figures["sfdr_error_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sfdr_period_error_db"] == pytest.approx(expected, abs=1.0)
    assert figures["sfdr_error_db"] < 75


def test_reversed_bit_order(tmp_path, capsys):
    codes = np.array(PLAYED)
    reversed_codes = np.array([int(f"{code:010b}"[::-1], 2) for code in codes])
    write_sine(tmp_path, about_middle(reversed_codes))
    figures = run(tmp_path, capsys)
    expected = sfdr(about_middle(reversed_codes[FIRST:]))
    assert expected < 20
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.01)
    assert figures["sfdr_error_db"] < 20


def test_spur_below_the_fundamental(tmp_path, capsys):
    # two cycles of wander over the record, at 1 LSB, sit in bin 2
    start = stimulus.update_time(FIRST)
    span = stimulus.stop_time(len(PLAYED)) - start

    def wander(time):
        return np.cos(2 * np.pi * 2 * (time - start) / span)

    write_sine(tmp_path, about_middle(PLAYED), wander)
    figures = run(tmp_path, capsys)
    clean = about_middle(PLAYED[FIRST:])
    fundamental = np.sqrt(power(clean)[CYCLES])
    expected = 20 * np.log10(fundamental / (len(clean) / 2))
    assert figures["spur_bin"] == 2
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["error_spur_bin"] == 2
    assert figures["sfdr_error_db"] == pytest.approx(expected, abs=0.1)
    assert figures["period_error_spur_bin"] == 2
    assert figures["sfdr_period_error_db"] == pytest.approx(expected, abs=0.3)


def test_truncated_sine_table_fails(tmp_path, capsys):
    write_sine(tmp_path, about_middle(PLAYED))
    table = tmp_path / "sine.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert post.main(["sine", "--dir", str(tmp_path)]) == 1
    assert "ends at" in capsys.readouterr().err


def test_sine_table_cut_inside_a_line_fails(tmp_path, capsys):
    write_sine(tmp_path, about_middle(PLAYED))
    table = tmp_path / "sine.txt"
    text = table.read_text()
    table.write_text(text[: len(text) - 7])
    assert post.main(["sine", "--dir", str(tmp_path)]) == 1
    assert "cut short" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda line: line.replace("e-", "x-", 1), "not a number"),
    (lambda line: line + " 0.1", "fields"),
    (lambda line: line.split()[0] + " nan", "not finite"),
])
def test_garbled_sine_table_fails(tmp_path, capsys, damage, message):
    write_sine(tmp_path, about_middle(PLAYED))
    table = tmp_path / "sine.txt"
    lines = table.read_text().splitlines()
    lines[5000] = damage(lines[5000])
    table.write_text("\n".join(lines) + "\n")
    assert post.main(["sine", "--dir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_sine_table_fails(tmp_path, capsys):
    assert post.main(["sine", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_third_harmonic_of_the_period_averages(tmp_path, capsys):
    count = len(PLAYED) - FIRST
    phase = 2 * np.pi * CYCLES * np.arange(count) / count
    levels = about_middle(PLAYED)
    levels[FIRST:] += 0.1 * np.sin(3 * phase + 0.3)
    write_sine(tmp_path, levels)
    figures = run(tmp_path, capsys)
    fundamental = np.sqrt(power(about_middle(PLAYED[FIRST:]))[CYCLES])
    expected = 20 * np.log10(fundamental / (0.1 * count / 2))
    assert 70 < expected < 76
    assert figures["h3_period_error_db"] == pytest.approx(expected, abs=0.3)
    assert figures["h3_period_error_db"] >= figures["sfdr_period_error_db"] - 0.01


def test_third_harmonic_of_an_ideal_output_is_far_down(tmp_path, capsys):
    write_sine(tmp_path, about_middle(PLAYED))
    assert run(tmp_path, capsys)["h3_period_error_db"] > 110
