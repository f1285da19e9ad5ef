import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_copy(tmp_path, edit=None):
    """Run the logic bench on a copy of rtl/, optionally edited first."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if edit:
        path, old, new = edit
        target = tmp_path / path
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new))
    return subprocess.run([sys.executable, str(tmp_path / "rtl" / "tb" / "run.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_clean_design_has_no_failures(tmp_path):
    result = run_copy(tmp_path)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout.splitlines()


def test_wrong_reset_code_is_counted(tmp_path):
    result = run_copy(tmp_path, ("rtl/cenrad_ctrl.sv", "MID_SCALE = 10'd512", "MID_SCALE = 10'd511"))
    assert result.returncode == 0
    failures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split(" = ")[1]) > 0


def test_compile_error_fails(tmp_path):
    result = run_copy(tmp_path, ("rtl/cenrad_ctrl.sv", "assign d = rst_n", "assign d = = rst_n"))
    assert result.returncode == 1
    assert "failures" not in result.stdout


def test_bench_without_its_count_fails(tmp_path):
    result = run_copy(tmp_path, ("rtl/tb/cenrad_ctrl_reset_tb.sv", '$display("failures = %0d", unknown + wrong);', ""))
    assert result.returncode == 1
    assert "failures" not in result.stdout
