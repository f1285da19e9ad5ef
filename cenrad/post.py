"""Figures of the benches, from the tables that their decks write.

Run as `python3 -m cenrad.post BENCH [--dir RUN_FOLDER]`; the folder defaults to
$SIGNOFF_DIR. Prints one `name = value` line a figure and exits non-zero when a table
is missing or not what the deck writes. `sweep PART...` reads the full play of every
code of long/cenrad_inl.toml, and `compare --dir INL_RUN PART...` sets the inl bench's
rebuilt codes against it.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from cenrad import glitch, linearity, loopgain, period, rebuild, settling, spectrum, startup, stimulus
from cenrad.waveform import WaveformError, read_table


def played_part(folder):
    """One part of the full play: its codes, and the output, vgp - vgn and the move
    over the last SETTLE_WINDOW at the end of each code's hold."""
    path = pathlib.Path(folder) / "inl_part.txt"
    head = read_table(path, ["vout", "vg", "part"])
    part = float(head["part"][0])
    if not np.all(head["part"] == part) or part != round(part):
        raise WaveformError(f"{path}: the part column is not one whole number")
    codes = stimulus.sweep_part_codes(int(round(part)))
    table = read_table(path, ["vout", "vg", "part"], last=len(codes) * stimulus.HOLD_TIME)
    time = table["time"]
    end = [stimulus.held_sample_time(k) for k in range(len(codes))]
    before = [stimulus.held_sample_time(k, stimulus.SETTLE_WINDOW) for k in range(len(codes))]
    vout = np.array([settling.value_at(time, table["vout"], when) for when in end])
    return {
        "part": int(round(part)),
        "codes": np.array(codes),
        "vout": vout,
        "vg": np.array([settling.value_at(time, table["vg"], when) for when in end]),
        "hold_change": vout - np.array([settling.value_at(time, table["vout"], when) for when in before]),
    }


def full_play(folders):
    """Every code's output from the parts of the full play, by the inl bench's method.

    vgp - vgn is taken out of each code, each part is joined to the one below at the
    code they share, and vgp - vgn is put back from a straight-line fit against the
    output over all codes. Fails unless every part is there exactly once.
    """
    parts = sorted((played_part(folder) for folder in folders), key=lambda played: played["part"])
    numbers = [played["part"] for played in parts]
    if numbers != list(range(stimulus.SWEEP_PARTS)):
        missing = sorted(set(range(stimulus.SWEEP_PARTS)) - set(numbers))
        raise WaveformError(f"the full play needs parts 0 to {stimulus.SWEEP_PARTS - 1} once each "
                            f"(got {numbers}, missing {missing})")
    slope = rebuild.sensitivity()
    codes, equal, vout, vg, jumps, first_vg = [], [], [], [], [], []
    for played in parts:
        level = played["vout"] - slope[played["codes"]] * played["vg"]
        first_vg.append(abs(played["vg"][0]))
        if equal:
            # the shared code, played last in the part below and first here
            jumps.append(level[0] - equal[-1][-1])
            level = level - jumps[-1]
            level, played = level[1:], {key: value[1:] for key, value in played.items() if key != "part"}
        codes.append(played["codes"])
        equal.append(level)
        vout.append(played["vout"])
        vg.append(played["vg"])
    codes, equal, vout, vg = (np.concatenate(values) for values in (codes, equal, vout, vg))
    if not np.array_equal(codes, np.arange(linearity.CODES)):
        raise WaveformError("the parts do not hold each of codes 0 to 1023 once")
    b, a = np.polyfit(vout, vg, 1)
    levels = (equal + slope * a) / (1.0 - slope * b)
    lsb = (levels[-1] - levels[0]) / (linearity.CODES - 1)
    change = np.concatenate([played["hold_change"] for played in parts])
    return codes, levels, {
        "join_lsb": linearity.worst(np.array(jumps) / lsb)[0],
        "first_vg_uv": float(np.max(first_vg)) * 1e6,
        "hold_change_lsb": linearity.worst(change / lsb)[0],
    }


def sweep_codes(folders):
    """The codes and output levels of the full play run in parts (one folder a part),
    or of the operating points of long/cenrad_inl.toml's inl_points bench, in code
    order; fails when two folders hold the same code."""
    folders = [pathlib.Path(folder) for folder in folders]
    played = [folder for folder in folders if (folder / "inl_part.txt").exists()]
    if played:
        if len(played) != len(folders):
            raise WaveformError("the full play's parts cannot be mixed with operating points")
        codes, levels, _ = full_play(played)
        return codes, levels
    codes, levels = [], []
    for folder in folders:
        points = sorted(folder.glob("point_*"))
        if not points:
            raise WaveformError(f"{folder}: holds neither inl_part.txt nor point_CODE files")
        for path in points:
            code = path.name.removeprefix("point_")
            if not code.isdigit():
                raise WaveformError(f"{path}: not named point_CODE")
            codes.append(np.array([int(code)]))
            levels.append(read_table(path, ["vout", "vg"], rows=1)["vout"])
    codes, levels = np.concatenate(codes), np.concatenate(levels)
    order = np.argsort(codes, kind="stable")
    codes, levels = codes[order], levels[order]
    if np.any(np.diff(codes) == 0):
        raise WaveformError(f"the points hold {len(codes)} codes, some twice")
    return codes, levels


def inl_levels(folders):
    """The output at every code, in code order, from a sweep run in parts; fails unless
    the parts hold each code exactly once."""
    codes, levels = sweep_codes(folders)
    if not np.array_equal(codes, np.arange(linearity.CODES)):
        missing = sorted(set(range(linearity.CODES)) - set(codes.tolist()))
        raise WaveformError(
            f"the parts hold {len(codes)} codes, not each of 0 to 1023 once (missing from {missing[0]})"
        )
    return levels


def inl_parts(folders):
    """INL and DNL from the tables of the full play, one folder a part."""
    _, levels, figures = full_play(folders)
    result = linearity.summary(levels)
    return {
        "inl_lsb": result["inl_lsb"],
        "dnl_lsb": result["dnl_lsb"],
        "inl_code": result["inl_code"],
        "dnl_code": result["dnl_code"],
        "lsb_uv": result["lsb_v"] * 1e6,
        **figures,
    }


def transient(folder, name, columns, count):
    return read_table(folder / f"{name}.txt", columns, last=stimulus.stop_time(count))


def inl_set(folder):
    """Output and vgp - vgn at the end of each code's hold, in the order played, and
    how far the output moved over the hold's last SETTLE_WINDOW."""
    codes = stimulus.inl_order()
    stop = len(codes) * stimulus.HOLD_TIME
    table = read_table(pathlib.Path(folder) / "inl_set.txt", ["vout", "vg"], last=stop)
    time = table["time"]
    end = [stimulus.held_sample_time(k) for k in range(len(codes))]
    before = [stimulus.held_sample_time(k, stimulus.SETTLE_WINDOW) for k in range(len(codes))]
    vout = np.array([settling.value_at(time, table["vout"], when) for when in end])
    return {
        "codes": np.array(codes),
        "vout": vout,
        "vg": np.array([settling.value_at(time, table["vg"], when) for when in end]),
        "hold_change": vout - np.array([settling.value_at(time, table["vout"], when) for when in before]),
    }


def inl_rebuilt(folder):
    """The played set and checks, and all 1024 codes rebuilt from the set."""
    played = inl_set(folder)
    count = len(rebuild.set_codes())
    result = rebuild.rebuild(played["codes"][:count], played["vout"][:count], played["vg"][:count])
    return played, count, result["levels"], result


def inl(folder):
    played, count, levels, result = inl_rebuilt(folder)
    summary = linearity.summary(levels)
    lsb = summary["lsb_v"]
    # Each check is compared at the vgp - vgn it was played with, since vgp - vgn
    # drifts with time over the record rather than with the output.
    checks = played["codes"][count:]
    rebuilt = rebuild.played_check(result, checks, played["vg"][count:])
    error, index = linearity.worst((rebuilt - played["vout"][count:]) / lsb)
    change, moved = linearity.worst(played["hold_change"] / lsb)
    return {
        "inl_lsb": summary["inl_lsb"],
        "inl_code": summary["inl_code"],
        "dnl_lsb": summary["dnl_lsb"],
        "dnl_code": summary["dnl_code"],
        "vg_residual_uv": float(np.max(np.abs(played["vg"][:count]))) * 1e6,
        "vg_slope_uv_per_v": result["vg_slope"] * 1e6,
        "rebuild_err_lsb": error,
        "rebuild_err_code": checks[index],
        "hold_change_lsb": change,
        "hold_change_code": played["codes"][moved],
        "lsb_uv": lsb * 1e6,
    }


def compare(folder, parts):
    """The rebuilt set against a sweep of the same circuit, code by code.

    The sweep may leave parts out, but it must hold codes 0 and 1023, whose line sets
    the LSB of both the level and the INL differences.
    """
    codes, swept = sweep_codes(parts)
    if codes[0] != 0 or codes[-1] != linearity.CODES - 1:
        raise WaveformError("the sweep must hold codes 0 and 1023, whose line sets the LSB")
    played, count, levels, _ = inl_rebuilt(folder)
    lsb = (swept[-1] - swept[0]) / (linearity.CODES - 1)
    difference, place = linearity.worst((levels[codes] - swept) / lsb)

    # INL of both against their own endpoint lines
    rebuilt_inl, _, _ = linearity.endpoint_errors(levels)
    swept_inl = (swept - swept[0]) / lsb - codes
    inl_difference, inl_place = linearity.worst(rebuilt_inl[codes] - swept_inl)

    held = np.isin(played["codes"], codes)
    at = np.searchsorted(codes, played["codes"][held])
    played_difference, played_place = linearity.worst((played["vout"][held] - swept[at]) / lsb)
    rebuilt_summary = linearity.summary(levels)
    figures = {
        "sweep_codes": len(codes),
        "diff_lsb": difference,
        "diff_code": codes[place],
        "inl_diff_lsb": inl_difference,
        "inl_diff_code": codes[inl_place],
        "played_diff_lsb": played_difference,
        "played_diff_code": played["codes"][held][played_place],
        "set_inl_lsb": rebuilt_summary["inl_lsb"],
        "set_dnl_lsb": rebuilt_summary["dnl_lsb"],
    }
    if len(codes) == linearity.CODES:
        reference = linearity.summary(swept)
        figures.update({
            "sweep_inl_lsb": reference["inl_lsb"],
            "sweep_inl_code": reference["inl_code"],
            "sweep_dnl_lsb": reference["dnl_lsb"],
            "sweep_dnl_code": reference["dnl_code"],
        })
    return figures


CORE_CHECKS = [171, 511, 512, 852, 1023]


def core(folder):
    """The drawn core alone: every code's steered current rebuilt from the set that
    its .dc plays, and the played check codes against the rebuild."""
    codes = rebuild.set_codes() + CORE_CHECKS
    table = read_table(folder / "core.txt", ["played", "idiff"], rows=len(codes))
    played = np.rint(table["played"]).astype(int)
    if not np.array_equal(played, codes):
        raise WaveformError(f"{folder / 'core.txt'}: the codes played are not the linearity set and checks")
    count = len(rebuild.set_codes())
    v0, single, pair = rebuild.quadratic_form(played[:count], table["idiff"][:count])
    levels = rebuild.evaluate(v0, single, pair)
    summary = linearity.summary(levels)
    lsb = summary["lsb_v"]
    error, index = linearity.worst((levels[CORE_CHECKS] - table["idiff"][count:]) / lsb)
    return {
        "dnl_lsb": summary["dnl_lsb"],
        "dnl_code": summary["dnl_code"],
        "inl_lsb": summary["inl_lsb"],
        "inl_code": summary["inl_code"],
        "rebuild_err_lsb": error,
        "rebuild_err_code": CORE_CHECKS[index],
        "lsb_na": lsb * 1e9,
    }


def settle(folder):
    table = transient(folder, "settle", ["vout"], len(stimulus.STEP_CODES))
    took = settling.step_settling(table["time"], table["vout"])
    return {"t_settle_us": took * 1e6}


def func(folder):
    # The logic's reset codes come first.
    played = stimulus.func_logic_codes()
    codes = played[stimulus.RESET_SLOTS:]
    table = transient(folder, "func", ["vout", "vsupply", "isupply", "vreference", "ireference"], len(played))
    time = table["time"]
    samples = settling.settled_samples(time, table["vout"], len(played))[stimulus.RESET_SLOTS:]
    error, code = settling.endpoint_error(codes, samples)
    start, stop = stimulus.update_time(stimulus.RESET_SLOTS), stimulus.stop_time(len(played))
    supply = settling.average_power(time, table["vsupply"], table["isupply"], start, stop)
    reference = settling.average_power(time, table["vreference"], table["ireference"], start, stop)
    return {
        "err_lsb": error,
        "err_code": code,
        "p_mw": (supply + reference) * 1e3,
        "p_supply_mw": supply * 1e3,
        "p_reference_mw": reference * 1e3,
    }


def sine_table(folder):
    played = stimulus.sine_logic_codes()
    return played, transient(folder, "sine", ["vout"], len(played))


def sine_samples(folder):
    """The settled output of each NCO code of the sine record, after the reset codes."""
    played, table = sine_table(folder)
    return settling.settled_samples(table["time"], table["vout"], len(played))[stimulus.RESET_SLOTS:]


# The first codes after reset can carry a start-up transient. With the first NCO the
# change from 512 to 517 sent the output about 80 LSB high for 0.5 us at tt (8.6 LSB of
# period average, where every later period stays within 3 LSB), with a tail into the
# next period. Those two periods are kept out of the three-tap fit, and their error is
# not counted in the rms, the spurs or the 3rd harmonic.
SINE_START_PERIODS = 2


def sine_periods(folder):
    """The played codes, the settled samples after the reset codes, and the output
    averaged over each of those codes' periods, from the falling edge that puts the
    code on the ladder."""
    played, table = sine_table(folder)
    first = stimulus.RESET_SLOTS
    samples = settling.settled_samples(table["time"], table["vout"], len(played))[first:]
    starts = [stimulus.update_time(k) for k in range(first, len(played))]
    averages = period.period_averages(table["time"], table["vout"], starts, stimulus.PERIOD)
    return played, samples, averages


def sine(folder):
    played, samples, averages = sine_periods(folder)
    first = stimulus.RESET_SLOTS
    codes = played[first:]
    cycles = stimulus.SINE_CYCLES
    return {
        "sfdr_db": spectrum.sfdr_db(samples, cycles),
        "spur_bin": spectrum.worst_spur_bin(samples, cycles),
        "sfdr_error_db": spectrum.error_sfdr_db(samples, codes, cycles),
        "error_spur_bin": spectrum.error_spur_bin(samples, codes, cycles),
        "sfdr_period_error_db": period.period_error_sfdr_db(averages, played, first, SINE_START_PERIODS, cycles),
        "period_error_spur_bin": period.period_error_spur_bin(averages, played, first, SINE_START_PERIODS, cycles),
        "h3_period_error_db": period.period_error_harmonic_db(averages, played, first, SINE_START_PERIODS, cycles),
        "glitch_rms_lsb": period.period_error_rms(averages, played, first, SINE_START_PERIODS) / settling.LSB_V,
        "period_fit_left_out": SINE_START_PERIODS,
    }


def glitch_name(old, new):
    bit = glitch.single_bit(old, new)
    if bit is None:
        return f"c{old}_{new}"
    return f"b{bit}_{'up' if new > old else 'down'}"


def glitch_figures(folder):
    table = transient(folder, "glitch", ["vout"], len(glitch.codes()))
    values = glitch.areas(table["time"], table["vout"])
    beyond = glitch.beyond_settling(values)
    weighted = glitch.non_binary(values)
    figures = {
        "settling_slope_lsb": glitch.settling_slope(values),
        "weighted_slope_lsb": glitch.weighted_slope(values),
        "beyond_worst_lsb": float(np.max(np.abs(beyond))),
        "non_binary_worst_lsb": float(np.max(np.abs(weighted))),
    }
    for (old, new), area, extra, part in zip(glitch.TRANSITIONS, values, beyond, weighted):
        name = glitch_name(old, new)
        if name.startswith("c"):
            figures[f"area_{name}_lsb"] = area
        figures[f"beyond_{name}_lsb"] = extra
        figures[f"non_binary_{name}_lsb"] = part
    return figures


LOOPS = {
    "n": "amp N at code 0",
    "p": "amp P at code 1023",
    "servo": "servo",
    "rep_n": "amp N's tail replica",
    "rep_p": "amp P's tail replica",
}


def loop(folder):
    figures = {}
    for name in LOOPS:
        voltage = read_table(folder / f"loop_{name}_v.txt", ["vreturn", "vsense"])
        current = read_table(folder / f"loop_{name}_i.txt", ["iprobe"])
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise WaveformError(f"loop_{name}: the two runs swept different frequencies")
        gain = loopgain.loop_gain(voltage["vreturn"], voltage["vsense"], current["iprobe"])
        margin, crossing = loopgain.phase_margin(voltage["frequency"], gain)
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_hz"] = crossing
        figures[f"t0_{name}_db"] = 20 * np.log10(abs(gain[0]))
    figures["pm_deg"] = min(figures[f"pm_{name}_deg"] for name in LOOPS)
    return figures


BENCHES = {"settle": settle, "func": func, "sine": sine, "glitch": glitch_figures, "loop": loop, "startup": startup.figures, "inl": inl, "core": core}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its tables.")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["sweep", "compare"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the bench's run folder")
    parser.add_argument("parts", nargs="*", help="sweep, compare: the run folder of every part of the full sweep")
    arguments = parser.parse_intermixed_args(argv)
    try:
        if arguments.bench in ("sweep", "compare") and not arguments.parts:
            parser.error(f"{arguments.bench} needs the run folders of the sweep's parts")
        if arguments.bench == "sweep":
            figures = inl_parts(arguments.parts)
        elif arguments.bench == "compare":
            if not arguments.dir:
                parser.error("compare needs the inl bench's run folder in --dir")
            figures = compare(pathlib.Path(arguments.dir), arguments.parts)
        else:
            if not arguments.dir:
                parser.error("no run folder: give --dir or set SIGNOFF_DIR")
            figures = BENCHES[arguments.bench](pathlib.Path(arguments.dir))
    except (ValueError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
