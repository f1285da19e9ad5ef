import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from cenrad import nco

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_run", ROOT / "rtl" / "tb" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def run_copy(tmp_path, edit=None, patch=None, options=()):
    """Run the logic bench on a copy of rtl/ and cenrad/, optionally edited first."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "cenrad", tmp_path / "cenrad")
    if edit:
        path, old, new = edit
        target = tmp_path / path
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tmp_path, check=True, capture_output=True)
    return subprocess.run([sys.executable, str(tmp_path / "rtl" / "tb" / "run.py"), *options], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def figure(result, name):
    found = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0].split(" = ")[1])


def test_clean_design_has_no_failures(tmp_path):
    result = run_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") == 0 and figure(result, "unknown_outputs") == 0
    words = [figure(result, f"codes_sfdr_db_fcw{word}") for word in logic_run.ROW_WORDS]
    assert figure(result, "codes_sfdr_db") == min(words) >= 78


def test_rtl_codes_equal_the_reference(tmp_path):
    dumps = logic_run.dump_codes(logic_run.ROW_WORDS + logic_run.LISTED_WORDS, tmp_path)
    for word, codes in dumps.items():
        reference = nco.nco_codes(word, logic_run.RECORD)
        mismatches = [n for n, (rtl, python) in enumerate(zip(codes, reference)) if rtl != python]
        assert not mismatches, f"fcw {word}: first mismatch at code {mismatches[0]}"


def test_row_words_keep_to_the_band_and_the_trailing_zeros():
    for word in logic_run.ROW_WORDS:
        frequency = word * 500e3 / (1 << 24)
        assert 100 * 0.999 <= frequency <= 100e3
        assert nco.period(word) >= 4096
    assert any(word % 2 for word in logic_run.ROW_WORDS)
    assert any(abs(word * 500e3 / (1 << 24) - 10e3) < 1 for word in logic_run.ROW_WORDS)


@pytest.mark.parametrize("edit", [
    # reset code
    ("rtl/cenrad_ctrl.sv", "MID_SCALE = 10'd512", "MID_SCALE = 10'd511"),
    # a burst that ends only when the phase stops
    ("rtl/cenrad_ctrl.sv", "assign crossed = (phase[23] != last_half) || step[23] || (step == 24'd0);",
     "assign crossed = (step == 24'd0);"),
    # sync one code early
    ("rtl/cenrad_ctrl.sv", "        sync        <= wrapped;", "        sync        <= next_accumulator[24];"),
    # a release through one flop
    ("rtl/cenrad_ctrl.sv", "release_sync <= {release_sync[0], 1'b1};", "release_sync <= 2'b11;"),
    # the offset left out
    ("rtl/cenrad_ctrl.sv", "assign phase = accumulator + {offset, 16'd0};", "assign phase = accumulator;"),
])
def test_design_errors_are_counted(tmp_path, edit):
    result = run_copy(tmp_path, edit, options=["--benches"])
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") > 0


def test_benches_alone_print_no_spectrum(tmp_path):
    result = run_copy(tmp_path, options=["--benches"])
    assert result.returncode == 0 and figure(result, "failures") == 0
    assert "codes_sfdr_db" not in result.stdout


def test_planted_fault_fails_the_bench(tmp_path):
    result = run_copy(tmp_path, patch="tests/faults/ctrl_phase_wrap.patch")
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") > 0
    assert figure(result, "codes_sfdr_db") < 60


def test_compile_error_fails(tmp_path):
    result = run_copy(tmp_path, ("rtl/cenrad_ctrl.sv", "assign phase = accumulator", "assign phase = = accumulator"),
                      options=["--benches"])
    assert result.returncode == 1
    assert "failures" not in result.stdout


def test_bench_without_its_count_fails(tmp_path):
    result = run_copy(tmp_path, ("rtl/tb/cenrad_ctrl_reset_tb.sv", '$display("failures = %0d", unknown + wrong);', ""),
                      options=["--benches"])
    assert result.returncode == 1
    assert "failures" not in result.stdout


@pytest.mark.parametrize("text", ["512\n" * 9, "512\nx\n" + "512\n" * 8, "512\n" * 9 + "1024\n"])
def test_bad_code_dump_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        logic_run.read_codes(path, 10)


def test_missing_code_dump_fails(tmp_path):
    with pytest.raises(RuntimeError):
        logic_run.read_codes(tmp_path / "none.txt", 10)
