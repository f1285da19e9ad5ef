import numpy as np
import pytest

from cenrad import post, stimulus

from test_loopgain import FREQUENCY, probes, two_pole


def write_parts(folder, levels, parts=8):
    size = len(levels) // parts
    paths = []
    for part in range(parts):
        path = folder / f"part{part}"
        path.mkdir()
        codes = range(part * size, (part + 1) * size)
        lines = ["v-sweep vout"] + [f"{code:.8e} {levels[code]:.10e}" for code in codes]
        (path / "inl.txt").write_text("\n".join(lines) + "\n")
        paths.append(str(path))
    return paths


def test_inl_from_parts_finds_a_step_at_a_part_boundary(tmp_path, capsys):
    levels = -0.5 + np.arange(1024) / 1024
    levels[512:] += 0.25 / 1024
    parts = write_parts(tmp_path, levels)
    # the parts may come in any order
    assert post.main(["sweep"] + parts[::-1]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.25, abs=2e-3)
    assert int(float(printed["dnl_code"])) == 512


def test_inl_with_a_part_missing_fails(tmp_path, capsys):
    parts = write_parts(tmp_path, -0.5 + np.arange(1024) / 1024)
    assert post.main(["sweep"] + parts[:-1]) == 1
    assert "missing from 896" in capsys.readouterr().err


def test_truncated_table_fails_with_a_message(tmp_path, capsys, cases):
    (tmp_path / "inl.txt").write_text((cases / "inl_truncated.txt").read_text())
    assert post.main(["sweep", str(tmp_path)]) == 1
    assert "cut short" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    assert post.main(["settle", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_sine_bench_from_ideal_samples(tmp_path, capsys):
    codes = stimulus.sine_codes()
    time = np.arange(0, stimulus.stop_time(len(codes)) + 1e-12, 5e-9)
    time[-1] = stimulus.stop_time(len(codes))
    changes = np.array([stimulus.update_time(k) for k in range(len(codes))])
    index = np.searchsorted(changes, time, side="right") - 1
    vout = (np.array(codes)[index] - 511.5) / 1024
    lines = ["time vout"] + [f"{t:.12e} {v:.10e}" for t, v in zip(time, vout)]
    (tmp_path / "sine.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["sine", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 67 < float(printed["sfdr_db"]) < 72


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
