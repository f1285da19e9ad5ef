"""Compile and run the logic's Icarus benches, and print their failures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DESIGN = ROOT / "rtl" / "cenrad_ctrl.sv"
BENCHES = {
    "function": ROOT / "rtl" / "tb" / "cenrad_ctrl_tb.sv",
    "reset": ROOT / "rtl" / "tb" / "cenrad_ctrl_reset_tb.sv",
}
TIMEOUT = 300


def run(name, bench, folder):
    """Figures of one bench; any compile or run trouble raises RuntimeError."""
    program = folder / f"logic_{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(DESIGN.parent), "-o", str(program), str(DESIGN), str(bench)]
    log = folder / f"logic_{name}.log"
    log.write_text("")
    for command in (compile_command, ["vvp", "-n", str(program)]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RuntimeError(f"{name}: {error}") from error
        with log.open("a") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{name}: {command[0]} exited with {result.returncode}\n{result.stderr}")
    output = result.stdout
    if "$finish called" not in output:
        raise RuntimeError(f"{name}: the bench did not reach its end")
    figures = {}
    for key in ("checks", "failures"):
        found = re.findall(rf"^{key} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{name}: expected one line '{key} = N', found {len(found)}")
        figures[key] = int(found[0])
    if figures["checks"] == 0:
        raise RuntimeError(f"{name}: no checks ran")
    unknown = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    figures["unknown_outputs"] = int(unknown[0]) if unknown else 0
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {name: run(name, bench, folder) for name, bench in BENCHES.items()}
    except RuntimeError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"checks = {sum(result['checks'] for result in results.values())}")
    print(f"unknown_outputs = {results['reset']['unknown_outputs']}")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
