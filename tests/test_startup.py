import math

import numpy as np
import pytest

from cenrad import post, settling, startup, stimulus


def level_at(points, when):
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    return np.interp(when, times, levels)


def test_lock_time_of_a_known_decay():
    time = np.linspace(0, 20e-3, 200001)
    for sign in (1, -1):
        value = sign * 30e-3 * np.exp(-time / 1e-3)
        took = startup.lock_time(time, value, 19e-3)
        assert took == pytest.approx(1e-3 * math.log(300), rel=1e-3)


def test_lock_time_ignores_what_comes_after_the_window():
    time = np.linspace(0, 20e-3, 20001)
    value = np.where(time > 19.5e-3, 5e-3, 0.0)
    assert startup.lock_time(time, value, 19e-3) == 0.0


def test_unlocked_servo_takes_the_whole_window():
    time = np.linspace(0, 20e-3, 2001)
    assert startup.lock_time(time, -1e-3 * np.ones_like(time), 19e-3) == pytest.approx(19e-3)


def test_record_that_ends_early_fails():
    time = np.linspace(0, 18e-3, 2001)
    with pytest.raises(settling.SettlingError, match="outside the record"):
        startup.lock_time(time, np.zeros_like(time), 19e-3)


def parsed_sources():
    """The clock's delay and each data line's PWL points, in seconds, from the written text."""
    clock, bits = None, {}
    for line in startup.sources().splitlines():
        fields = line.split()
        if line.startswith("vclk"):
            clock = float(fields[5].rstrip("n")) * 1e-9
        elif line.startswith("vd"):
            values = line[line.index("(") + 1 : line.index(")")].split()
            points = [
                (float(time.rstrip("n")) * 1e-9, 1 if level == "{vdd}" else 0)
                for time, level in zip(values[::2], values[1::2])
            ]
            bits[int(fields[0][2:])] = points
    return clock, bits


def test_latch_sees_each_code_after_the_clock_starts():
    clock, bits = parsed_sources()
    assert clock == pytest.approx(startup.START - 11e-6, abs=1e-12)
    assert sorted(bits) == list(range(stimulus.BITS))
    # the latch is open from the falling edge that updates code k to the next rise
    for k, code in enumerate(startup.CODES):
        opens = startup.ORIGIN + stimulus.update_time(k) if k else 0.0
        closes = startup.ORIGIN + stimulus.update_time(k) + stimulus.PERIOD / 2
        for when in (opens, closes):
            levels = [level_at(bits[bit], when) for bit in range(stimulus.BITS)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(levels)) == code
    assert startup.ORIGIN + stimulus.update_time(startup.PLAYED + 1) == pytest.approx(startup.START, abs=1e-12)


def test_written_sources_are_fresh():
    assert startup.main(["--check"]) == 0


def write_record(folder, vg_tau, code_error):
    """A power-up record: vg decays from 30 mV, the output steps through the codes,
    and code 171 sits code_error LSB above the line."""
    wait = np.linspace(0, startup.clock_start(), 4001)
    clocked = np.arange(startup.clock_start() + 5e-9, startup.stop_time(), 5e-9)
    time = np.concatenate([wait, clocked, [startup.stop_time()]])
    changes = np.array([startup.ORIGIN + stimulus.update_time(k) for k in range(len(startup.CODES))])
    changes[0] = 0.0
    index = np.searchsorted(changes, time, side="right") - 1
    codes = np.array(startup.CODES)[index]
    vout = (codes - 511.5) / 1024 + np.where(codes == 171, code_error / 1024, 0.0)
    vg = 30e-3 * np.exp(-time / vg_tau) - 2e-6
    lines = ["time vout vg"] + [f"{t:.15e} {v:.10e} {g:.10e}" for t, v, g in zip(time, vout, vg)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau, error", [(0.5e-3, 0.3), (1e-3, -0.6)])
def test_startup_figures_from_a_known_record(tmp_path, capsys, tau, error):
    write_record(tmp_path, tau, error)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_lsb"]) == pytest.approx(abs(error), rel=0.02)
    assert int(float(printed["err_code"])) == 171
    # the band is 0.1 mV about zero, and vg settles at -2 uV
    assert float(printed["t_lock_ms"]) == pytest.approx(tau * math.log(30 / 0.102) * 1e3, rel=0.01)
    assert float(printed["vg_20ms_uv"]) == pytest.approx(-2.0, abs=0.05)


def test_record_cut_short_fails(tmp_path, capsys):
    write_record(tmp_path, 1e-3, 0.0)
    text = (tmp_path / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(text[:-2000]) + "\n")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "ends at" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
