import numpy as np
import pytest

from cenrad import post, stimulus

from test_loopgain import FREQUENCY, probes, two_pole


def write_parts(folder, levels, vg=0.0, offsets=None):
    """Tables of the full play in which every code holds its level; offsets maps a part
    to a shift of all its levels, as from another operating point."""
    offsets = offsets or {}
    paths = []
    for part in range(stimulus.SWEEP_PARTS):
        path = folder / f"part{part}"
        path.mkdir()
        rows = []
        for k, code in enumerate(stimulus.sweep_part_codes(part)):
            start, stop = stimulus.held_update_time(k), stimulus.held_update_time(k + 1)
            level = levels[code] + offsets.get(part, 0.0)
            rows += [(start + 1e-9, level), (stop - 1e-9, level)]
        rows[0] = (0.0, rows[0][1])
        lines = ["time vout vg part"] + [f"{t:.12e} {v:.12e} {vg:.6e} {part}" for t, v in rows]
        (path / "inl_part.txt").write_text("\n".join(lines) + "\n")
        paths.append(str(path))
    return paths


def figures(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_full_play_finds_a_step_at_a_part_boundary(tmp_path, capsys):
    levels = -0.5 + np.arange(1024) / 1024
    levels[512:] += 0.25 / 1024
    parts = write_parts(tmp_path, levels)
    # the parts may come in any order
    assert post.main(["sweep"] + parts[::-1]) == 0
    printed = figures(capsys)
    assert printed["dnl_lsb"] == pytest.approx(0.25, abs=2e-3)
    assert printed["dnl_code"] == 512
    assert printed["join_lsb"] < 1e-6


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_a_part_off_its_neighbour_is_joined_and_reported(tmp_path, capsys, shift):
    levels = -0.5 + np.arange(1024) / 1024
    levels[700] += 0.1 / 1024
    parts = write_parts(tmp_path, levels, offsets={5: shift / 1024})
    assert post.main(["sweep"] + parts) == 0
    printed = figures(capsys)
    assert printed["join_lsb"] == pytest.approx(0.3, abs=2e-3)
    assert printed["dnl_lsb"] == pytest.approx(0.1, abs=2e-3)
    assert printed["dnl_code"] == 700
    assert printed["inl_lsb"] == pytest.approx(0.1, abs=2e-3)


def test_full_play_with_a_part_missing_fails(tmp_path, capsys):
    parts = write_parts(tmp_path, -0.5 + np.arange(1024) / 1024)
    assert post.main(["sweep"] + parts[:-1]) == 1
    assert "missing [7]" in capsys.readouterr().err


def test_truncated_part_fails_with_a_message(tmp_path, capsys):
    parts = write_parts(tmp_path, -0.5 + np.arange(1024) / 1024)
    table = tmp_path / "part3" / "inl_part.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert post.main(["sweep"] + parts) == 1
    assert "ends at" in capsys.readouterr().err


def test_part_column_not_whole_fails(tmp_path, capsys):
    parts = write_parts(tmp_path, -0.5 + np.arange(1024) / 1024)
    table = tmp_path / "part2" / "inl_part.txt"
    table.write_text(table.read_text().replace(" 2\n", " 2.5\n", 1))
    assert post.main(["sweep"] + parts) == 1
    assert "one whole number" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    assert post.main(["settle", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def write_played(path, columns, codes, extra=""):
    """A table in which the output steps to each code of a list at its update time."""
    time = np.arange(0, stimulus.stop_time(len(codes)) + 1e-12, 5e-9)
    time[-1] = stimulus.stop_time(len(codes))
    changes = np.array([stimulus.update_time(k) for k in range(len(codes))])
    index = np.searchsorted(changes, time, side="right") - 1
    vout = (np.array(codes)[index] - 511.5) / 1024
    lines = [columns] + [f"{t:.12e} {v:.10e}{extra}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")


def test_sine_bench_from_ideal_samples(tmp_path, capsys):
    write_played(tmp_path / "sine.txt", "time vout", stimulus.sine_logic_codes())
    assert post.main(["sine", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the NCO's own codes at fcw 5 x 2^16 reach 68.66 dB; the error of ideal samples is far below
    assert 68.4 < float(printed["sfdr_db"]) < 68.9
    assert float(printed["sfdr_error_db"]) > 150


@pytest.mark.parametrize("step, shift", [(1, 0.4), (28, -0.7)])
def test_func_bench_reads_each_code_after_the_reset(tmp_path, capsys, step, shift):
    slot = stimulus.RESET_SLOTS + step
    codes = np.array(stimulus.func_logic_codes(), dtype=float)
    codes[slot] += shift
    write_played(tmp_path / "func.txt", "time vout vsupply isupply vreference ireference", codes,
                 " 1.8 -1.0e-3 1.4 -1.0e-5")
    assert post.main(["func", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_lsb"]) == pytest.approx(abs(shift), abs=0.02)
    assert int(float(printed["err_code"])) == stimulus.func_logic_codes()[slot]
    assert float(printed["p_mw"]) == pytest.approx(1.8 + 0.014, rel=1e-3)


def write_loop(folder, name, second_pole):
    v_return, v_sense, i_vinj = probes(two_pole(1e4, 1e3, second_pole), 3e3, 10e3)
    def table(path, columns):
        header = ["frequency"] + [name for name, _ in columns for _ in (0, 1)]
        rows = [
            " ".join([f"{f:.10e}"] + [f"{part:.10e}" for _, values in columns for part in (values[k].real, values[k].imag)])
            for k, f in enumerate(FREQUENCY)
        ]
        path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    table(folder / f"loop_{name}_v.txt", [("vreturn", v_return), ("vsense", v_sense)])
    table(folder / f"loop_{name}_i.txt", [("iprobe", i_vinj)])


@pytest.mark.parametrize("low", range(len(post.LOOPS)))
def test_loop_bench_reports_the_lowest_margin_whichever_loop_has_it(tmp_path, capsys, low):
    for place, name in enumerate(post.LOOPS):
        write_loop(tmp_path, name, 2e6 if place == low else 20e6)
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    printed = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    margins = [printed[f"pm_{name}_deg"] for name in post.LOOPS]
    assert printed["pm_deg"] == min(margins)
    assert margins.index(min(margins)) == low
