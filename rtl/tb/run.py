"""The logic's Icarus benches, and the SFDR of the codes that the RTL plays."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cenrad import nco, spectrum  # noqa: E402

DESIGN = ROOT / "rtl" / "cenrad_ctrl.sv"
BENCHES = {
    "function": ROOT / "rtl" / "tb" / "cenrad_ctrl_tb.sv",
    "reset": ROOT / "rtl" / "tb" / "cenrad_ctrl_reset_tb.sv",
}
CODES_BENCH = ROOT / "rtl" / "tb" / "cenrad_ctrl_codes_tb.sv"
TIMEOUT = 300
RECORD = 1 << 16

# Words of the codes_sfdr_db row, 100 Hz to 100 kHz at 500 kS/s, none with more than
# 12 trailing zero bits: 99.99 Hz, 1.000 kHz, 10.0002 kHz, 29.80 kHz and 98.35 kHz
# (odd words, every phase bit used), and 83 cycles in 4096 (10.13 kHz, the model's).
ROW_WORDS = [3355, 33555, 335551, 339968, 1000003, 3300001]

# Words within a few bins of fs / 50 and fs / 5 (9999.99 Hz and 99999.99 Hz): over
# 2^16 codes they nearly repeat every 50 or 5 codes, and rounding the exact sine to
# 10 bits gives 72.0 and 64.8 dB there. They are printed beside that ideal figure
# and judged by no row.
LISTED_WORDS = [335544, 3355443]


def compile_bench(name, bench, folder):
    program = folder / f"logic_{name}.vvp"
    command = ["iverilog", "-g2012", f"-DRELEASE_SLOTS={nco.RELEASE_SLOTS}", "-I", str(DESIGN.parent),
               "-o", str(program), str(DESIGN), str(bench)]
    execute(name, command, folder / f"logic_{name}.log", "w", finish=False)
    return program


def execute(name, command, log, log_mode="a", finish=True):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"{name}: {error}") from error
    with log.open(log_mode) as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: {command[0]} exited with {result.returncode}\n{result.stderr}")
    if finish and "$finish called" not in result.stdout:
        raise RuntimeError(f"{name}: the bench did not reach its end")
    return result.stdout


def run(name, bench, folder):
    """Figures of one bench; any compile or run trouble raises RuntimeError."""
    program = compile_bench(name, bench, folder)
    output = execute(name, ["vvp", "-n", str(program)], folder / f"logic_{name}.log")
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


def read_codes(path, samples):
    """The codes of a dump; an unknown or missing code raises RuntimeError."""
    try:
        lines = path.read_text().split()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}") from error
    if len(lines) != samples:
        raise RuntimeError(f"{path}: {len(lines)} codes, not {samples}")
    codes = []
    for number, line in enumerate(lines, 1):
        if not line.isdigit() or int(line) >= nco.CODES:
            raise RuntimeError(f"{path}: line {number} holds {line!r}, not a code")
        codes.append(int(line))
    return codes


def dump_codes(words, folder, samples=RECORD):
    """The codes that the RTL plays after a reset at each word, from Icarus."""
    program = compile_bench("codes", CODES_BENCH, folder)
    result = {}
    for word in words:
        path = folder / f"codes_{word}.txt"
        path.unlink(missing_ok=True)
        execute("codes", ["vvp", "-n", str(program), f"+fcw={word}", f"+samples={samples}", f"+out={path}"],
                folder / "logic_codes.log")
        result[word] = read_codes(path, samples)
    return result


def ideal_codes(word, samples=RECORD):
    """The exact sine at a word rounded to the nearest code, for comparison."""
    middle = (nco.CODES - 1) / 2
    cycle = 1 << nco.PHASE_BITS
    return [math.floor(middle + nco.AMPLITUDE * math.sin(2 * math.pi * (n * word % cycle) / cycle) + 0.5)
            for n in range(samples)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic's Icarus benches and the codes' spectrum.")
    parser.add_argument("--benches", action="store_true", help="the self-checking benches alone, without the codes")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {name: run(name, bench, folder) for name, bench in BENCHES.items()}
        if arguments.benches:
            dumps = {}
        else:
            dumps = dump_codes(ROW_WORDS + LISTED_WORDS, folder)
        sfdr = {word: spectrum.tone_sfdr_db(codes, nco.record_cycles(word, RECORD)) for word, codes in dumps.items()}
        ideal = {word: spectrum.tone_sfdr_db(ideal_codes(word), nco.record_cycles(word, RECORD)) for word in dumps
                 if word in LISTED_WORDS}
    except (RuntimeError, spectrum.SpectrumError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"checks = {sum(result['checks'] for result in results.values())}")
    print(f"unknown_outputs = {results['reset']['unknown_outputs']}")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    if arguments.benches:
        return 0
    for word in ROW_WORDS:
        print(f"codes_sfdr_db_fcw{word} = {sfdr[word]:.2f}")
    print(f"codes_sfdr_db = {min(sfdr[word] for word in ROW_WORDS):.2f}")
    for word in LISTED_WORDS:
        print(f"listed_sfdr_db_fcw{word} = {sfdr[word]:.2f}")
        print(f"listed_ideal_sfdr_db_fcw{word} = {ideal[word]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
