"""Error model of the Cenrad DAC, fed by the block benches of one corner and sample.

Run as `python3 -m cenrad.model bench` (the model bench), `agree` (the model
against a transistor run of the carry sequence) or `mc FOLDER...` (a Monte Carlo of
the ladder from the sigmas of several model runs).
"""

import argparse
import copy
import math
import os
import pathlib
import sys

import numpy as np

from cenrad import blocks, linearity, rebuild, settling, spectrum, stimulus
from cenrad.waveform import read_table

BITS = linearity.BITS
CODES = linearity.CODES
VCM = rebuild.VCM
BOLTZMANN = 1.380649e-23
SINE_FCW = 1280
SINE_SAMPLES = 4096
SINE_PERIOD = 256
SINE_CYCLES = 80
NOISE_BAND = (100.0, 100e3)
SETTLE_BAND_LSB = 0.5


class ModelError(ValueError):
    pass


def sine_codes(samples=SINE_SAMPLES):
    """The product's sine: the NCO's codes at fcw = 1280."""
    from cenrad import nco
    return np.array(nco.nco_codes(SINE_FCW, samples))


# Static part: the ladder with the measured resistances

class Model:
    """The DAC as its blocks measured it.

    Each output is its virtual ground less the feedback unit and its wire times the
    current the ladder delivers there. vgp sits at vcm plus amp P's offset and moves
    with its output by the amplifier's finite gain; vgn sits where the servo left it
    (the residual below vgp) and moves with its own output likewise, since the servo's
    90 Hz loop does not follow the codes.
    """

    def __init__(self, results):
        self.results = results
        r = results
        self.ladder = blocks.ladder_from(
            [r[f"series{k}_ohm"] for k in range(1, BITS)]
            + [r[f"leg_p{k}_ohm"] for k in range(BITS)]
            + [r[f"leg_n{k}_ohm"] for k in range(BITS)]
            + [r["termination_ohm"]],
            r["op_vref_768"],
        )
        self.ladder.feedback = (r["feedback_p_ohm"], r["feedback_n_ohm"])
        low, high = blocks.CONVERTER_CODES
        moved = r[f"op_outp_{high}"] - r[f"op_outp_{low}"]
        if abs(moved) < 0.1:
            raise ModelError(f"outp moved by {moved:.3g} V between codes {low} and {high}")
        # vgp = vcm + offset_p + gain_slope outp, through the two operating points
        self.gain_slope = (r[f"op_offset_p_uv_{high}"] - r[f"op_offset_p_uv_{low}"]) * 1e-6 / moved
        self.offset_p = r[f"op_offset_p_uv_{low}"] * 1e-6 - self.gain_slope * r[f"op_outp_{low}"]
        residual = 0.5 * (r[f"op_residual_uv_{low}"] + r[f"op_residual_uv_{high}"]) * 1e-6
        outn_mean = 0.5 * (r[f"op_outn_{low}"] + r[f"op_outn_{high}"])
        vgp_at_mean = VCM + self.offset_p + self.gain_slope * 0.5 * (r[f"op_outp_{low}"] + r[f"op_outp_{high}"])
        self.offset_n = vgp_at_mean - residual - VCM - self.gain_slope * outn_mean

        # each feedback wire from its drop at the code where its side carries most
        p_current, _ = self.ladder.currents(np.array([low]), VCM, VCM)
        _, n_current = self.ladder.currents(np.array([high]), VCM, VCM)
        self.wire_p = r[f"op_wire_p_uv_{low}"] * 1e-6 / p_current[0]
        self.wire_n = r[f"op_wire_n_uv_{high}"] * 1e-6 / n_current[0]
        self.transresistance = (r["feedback_p_ohm"] + self.wire_p, r["feedback_n_ohm"] + self.wire_n)

    def outputs(self, codes):
        """outp and outn of each code, settled, with the virtual grounds solved
        together with the outputs."""
        codes = np.asarray(codes, dtype=int)
        vgp = np.full(len(codes), VCM + self.offset_p)
        vgn = np.full(len(codes), VCM + self.offset_n)
        for _ in range(4):
            current_p, current_n = self.ladder.currents(codes, vgp, vgn)
            outp = vgp - self.transresistance[0] * current_p
            outn = vgn - self.transresistance[1] * current_n
            vgp = VCM + self.offset_p + self.gain_slope * outp
            vgn = VCM + self.offset_n + self.gain_slope * outn
        return outp, outn

    def levels(self, codes=None):
        codes = np.arange(CODES) if codes is None else codes
        outp, outn = self.outputs(codes)
        return outp - outn

    # Dynamic part: each converter as two poles fitted at the step's codes

    def poles(self, side, code):
        """Natural frequency and damping of a converter, from the fit at the nearer of
        the two codes measured."""
        fitted = min(blocks.CONVERTER_CODES, key=lambda measured: abs(measured - code))
        return self.results[f"f0_{side}{fitted}_hz"], self.results[f"zeta_{side}{fitted}"]

    def step_fraction(self, side, code, time, step=0.0):
        """Share of a step of `step` volts that a converter has made after `time`
        seconds. Where the linear response would move faster than the amplifier can
        slew, the step is delayed by the time that the slewing loses."""
        f0, zeta = self.poles(side, code)
        time = np.asarray(time, dtype=float)
        rate = self.results["slew_v_per_us"] * 1e6
        fine = np.linspace(0, 5 / f0, 2001)
        peak = abs(step) * np.max(np.diff(step_response(f0, zeta, fine))) / (fine[1] - fine[0])
        delay = max(0.0, abs(step) / rate - abs(step) / peak) if peak > rate else 0.0
        return step_response(f0, zeta, np.maximum(time - delay, 0.0))

    def settled_samples(self, codes, hold=stimulus.PERIOD - stimulus.SAMPLE_LEAD):
        """Each code's output when it is sampled, from the code before it through each
        converter's step response; the first code has settled fully."""
        codes = np.asarray(codes, dtype=int)
        outp, outn = self.outputs(codes)
        samples = []
        for index, code in enumerate(codes):
            if index == 0:
                samples.append(outp[0] - outn[0])
                continue
            step_p, step_n = outp[index] - outp[index - 1], outn[index] - outn[index - 1]
            left_p = -step_p * (1 - self.step_fraction("p", code, hold, step_p))
            left_n = -step_n * (1 - self.step_fraction("n", code, hold, step_n))
            samples.append(outp[index] + left_p - outn[index] - left_n)
        return np.array(samples)

    def settling_time(self, first=256, second=768, band_lsb=SETTLE_BAND_LSB):
        """Worst time to settle within the band, over both directions of the step."""
        worst = 0.0
        time = np.linspace(0, stimulus.PERIOD, 20001)
        for start, end in ((first, second), (second, first)):
            outp, outn = self.outputs(np.array([start, end]))
            step_p, step_n = outp[1] - outp[0], outn[1] - outn[0]
            move_p = step_p * self.step_fraction("p", end, time, step_p)
            move_n = step_n * self.step_fraction("n", end, time, step_n)
            vout = outp[0] - outn[0] + move_p - move_n
            final = outp[1] - outn[1]
            took = settling.settling_time(time, vout, 0.0, stimulus.PERIOD * 0.999, final, band_lsb * settling.LSB_V)
            worst = max(worst, took)
        return worst

    # Noise

    def noise_density(self, frequency, code=CODES // 2):
        """Differential output noise density (V/rtHz) at mid-scale: the ladder's and
        the switches' thermal noise, both feedback units', and each amplifier's input
        noise times its noise gain."""
        temperature = self.results["temp_c"] + 273.15
        four_kt = 4 * BOLTZMANN * temperature
        admittance = self.admittance(code)
        rp, rn = self.transresistance
        ladder = four_kt * (rp ** 2 * admittance[0, 0] + rn ** 2 * admittance[1, 1]
                            - 2 * rp * rn * admittance[0, 1])
        feedback = four_kt * (rp + rn)
        density = self.amplifier_density(frequency)
        amplifiers = density ** 2 * ((1 + rp * admittance[0, 0]) ** 2 + (1 + rn * admittance[1, 1]) ** 2)
        return np.sqrt(ladder + feedback + amplifiers)

    def admittance(self, code, step=1e-4):
        """Short-circuit admittance matrix of the ladder seen from vgp and vgn."""
        codes = np.array([code])
        base = np.array(self.ladder.currents(codes, VCM, VCM))[:, 0]
        moved_p = np.array(self.ladder.currents(codes, VCM + step, VCM))[:, 0]
        moved_n = np.array(self.ladder.currents(codes, VCM, VCM + step))[:, 0]
        return -np.column_stack([(moved_p - base) / step, (moved_n - base) / step])

    def amplifier_density(self, frequency):
        points = np.array(blocks.NOISE_FREQUENCIES, dtype=float)
        values = np.array([self.results[f"en_{point:g}hz_v"] for point in points])
        return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))

    def noise_rms(self, band=NOISE_BAND):
        frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 400)
        power = self.noise_density(frequency) ** 2
        return math.sqrt(np.trapezoid(power, frequency))

    # The figures of the model bench

    def sfdr_db(self, codes=None):
        """SFDR of the settled sine. The NCO's record repeats exactly every 256 codes,
        and the model has no noise, so the long record's spectrum holds the lines of
        one 256-code period (5 cycles) and nothing else."""
        codes = sine_codes() if codes is None else np.asarray(codes)
        samples = self.settled_samples(codes)
        period = SINE_PERIOD
        # the first code has no code before it, so the comparison starts one period in
        if len(samples) < 2 * period or len(samples) % period:
            raise ModelError(f"a sine record of {len(samples)} codes is not two or more whole periods of {period}")
        repeats = samples[period:].reshape(-1, period)
        if np.max(np.abs(repeats - repeats[0])) > 1e-12:
            raise ModelError(f"the sine record does not repeat every {period} codes")
        return spectrum.sfdr_db(repeats[0], SINE_CYCLES * period // len(samples))

    def figures(self):
        levels = self.levels()
        summary = linearity.summary(levels)
        return {
            "sfdr_db": self.sfdr_db(),
            "inl_lsb": summary["inl_lsb"],
            "inl_code": summary["inl_code"],
            "dnl_lsb": summary["dnl_lsb"],
            "dnl_code": summary["dnl_code"],
            "t_settle_us": self.settling_time() * 1e6,
            "vn_uvrms": self.noise_rms() * 1e6,
            "slew_v_per_us": self.results["slew_v_per_us"],
            "core_check_lsb": self.core_check(),
            "vg_residual_uv": 0.5 * (self.results["op_residual_uv_256"] + self.results["op_residual_uv_768"]),
            "offset_p_uv": self.offset_p * 1e6,
        }

    def core_check(self):
        """Largest difference, in LSB of output, between the core's check points and
        the nodal solution with the measured resistances, vgn stepped at some."""
        worst = 0.0
        lsb_current = settling.LSB_V / self.results["feedback_p_ohm"]
        # the core bench's own reference, not the whole circuit's
        ladder = copy.copy(self.ladder)
        ladder.vref = self.results["vref_core_v"]
        for index in blocks.CORE_CHECKS:
            code = int(self.results[f"check{index}_code"])
            step = self.results[f"check{index}_vgn_step_v"]
            current_p, current_n = ladder.currents(np.array([code]), VCM, VCM + step)
            measured = {"p": self.results[f"check{index}_ip_a"], "n": self.results[f"check{index}_in_a"]}
            for side, current in (("p", current_p[0]), ("n", current_n[0])):
                error = abs(current - measured[side]) / lsb_current
                worst = max(worst, error)
        return worst


def step_response(f0, zeta, time):
    """Unit step response of 1 / (1 + 2 zeta s / w0 + s^2 / w0^2)."""
    time = np.asarray(time, dtype=float)
    w0 = 2 * np.pi * f0
    if f0 <= 0 or zeta <= 0:
        raise ModelError(f"no stable two-pole response at f0 {f0:.3g} Hz, zeta {zeta:.3g}")
    if abs(zeta - 1) < 1e-6:
        return 1 - (1 + w0 * time) * np.exp(-w0 * time)
    if zeta < 1:
        wd = w0 * math.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * w0 * time) * (np.cos(wd * time) + zeta * w0 / wd * np.sin(wd * time))
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = w0 * (zeta + root), w0 * (zeta - root)
    return 1 - (fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow)


# The agree bench

def transistor_carry(folder):
    """Settled output of each code of the carry sequence from the agree deck."""
    codes = stimulus.CARRY_SEQUENCE
    table = read_table(pathlib.Path(folder) / "agree.txt", ["vout"], last=stimulus.stop_time(len(codes)))
    return settling.settled_samples(table["time"], table["vout"], len(codes))


def agreement(model, measured, codes=None):
    """Largest difference, in LSB, between the model's and the transistors' settled
    output of the carry sequence, as levels and after each one's endpoint line."""
    codes = np.array(stimulus.CARRY_SEQUENCE if codes is None else codes)
    measured = np.asarray(measured, dtype=float)
    if measured.shape != codes.shape:
        raise ModelError(f"{measured.size} settled samples for {codes.size} codes")
    predicted = model.settled_samples(codes)
    difference = (predicted - measured) / settling.LSB_V
    error, place = linearity.worst(difference)

    def from_line(samples):
        low, high = int(np.argmin(codes)), int(np.argmax(codes))
        lsb = (samples[high] - samples[low]) / (codes[high] - codes[low])
        return (samples - samples[low]) / lsb - (codes - codes[low])

    line_error, line_place = linearity.worst(from_line(predicted) - from_line(measured))
    return {
        "err_lsb": error,
        "err_code": int(codes[place]),
        "err_line_lsb": line_error,
        "err_line_code": int(codes[line_place]),
    }


# Monte Carlo of the ladder

def spreads(runs):
    """Mean and relative sigma of every fitted resistance over several mismatch
    samples. A leg's paths to vgp and to vgn share its two units, so each leg's
    spread splits into the part common to both paths (the units) and each side's
    own part (its switch), from their covariance."""
    if len(runs) < 3:
        raise ModelError(f"need at least three samples for a sigma, not {len(runs)}")

    def relative(values):
        values = np.array(values, dtype=float)
        return np.mean(values, axis=0), values / np.mean(values, axis=0) - 1

    series_mean, series = relative([[run[f"series{k}_ohm"] for k in range(1, BITS)] for run in runs])
    p_mean, p = relative([[run[f"leg_p{k}_ohm"] for k in range(BITS)] for run in runs])
    n_mean, n = relative([[run[f"leg_n{k}_ohm"] for k in range(BITS)] for run in runs])
    termination_mean, termination = relative([[run["termination_ohm"]] for run in runs])
    common = np.array([max(0.0, np.cov(p[:, k], n[:, k])[0, 1]) for k in range(BITS)])
    return {
        "series": (series_mean, np.std(series, axis=0, ddof=1)),
        "leg_p": p_mean, "leg_n": n_mean,
        "common": np.sqrt(common),
        "side_p": np.sqrt(np.maximum(np.var(p, axis=0, ddof=1) - common, 0.0)),
        "side_n": np.sqrt(np.maximum(np.var(n, axis=0, ddof=1) - common, 0.0)),
        "termination": (float(termination_mean[0]), float(np.std(termination, ddof=1))),
    }


def monte_carlo(spread, sets=2000, samples=30, seed=1, limits=(1.0, 0.5)):
    """Worst-of-`samples` INL and DNL over `sets` sets of ladders drawn from the
    spreads. Each ladder is solved at the linearity set and rebuilt, which is exact
    for a linear ladder at equal virtual grounds."""
    generator = np.random.default_rng(seed)
    set_codes = np.array(rebuild.set_codes())
    count = sets * samples
    inl = np.empty(count)
    dnl = np.empty(count)
    series_mean, series_sigma = spread["series"]

    def normal(size=BITS):
        return generator.standard_normal(size)

    for index in range(count):
        shared = spread["common"] * normal()
        values = np.concatenate([
            series_mean * (1 + series_sigma * normal(BITS - 1)),
            spread["leg_p"] * (1 + shared + spread["side_p"] * normal()),
            spread["leg_n"] * (1 + shared + spread["side_n"] * normal()),
            [spread["termination"][0] * (1 + spread["termination"][1] * normal(1)[0])],
        ])
        ladder = blocks.ladder_from(values, rebuild.VREF)
        v0, single, pair = rebuild.quadratic_form(set_codes, ladder.output(set_codes))
        summary = linearity.summary(rebuild.evaluate(v0, single, pair))
        inl[index], dnl[index] = summary["inl_lsb"], summary["dnl_lsb"]
    worst_inl = inl.reshape(sets, samples).max(axis=1)
    worst_dnl = dnl.reshape(sets, samples).max(axis=1)
    fails = (inl > limits[0]) | (dnl > limits[1])
    return {
        "inl_worst_p90_lsb": float(np.percentile(worst_inl, 90)),
        "dnl_worst_p90_lsb": float(np.percentile(worst_dnl, 90)),
        "sample_fail_fraction": float(np.mean(fails)),
        "set_fail_chance": float(np.mean(fails.reshape(sets, samples).any(axis=1))),
        "unit_sigma_pct": float(np.sqrt(np.mean(series_sigma ** 2))) * 100,
        "leg_common_sigma_pct": float(np.sqrt(np.mean(spread["common"] ** 2))) * 100,
        "leg_side_sigma_pct": float(np.sqrt(np.mean(np.concatenate([spread["side_p"], spread["side_n"]]) ** 2))) * 100,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The error model of the Cenrad DAC.")
    parser.add_argument("action", choices=["bench", "agree", "figures", "mc"])
    parser.add_argument("folders", nargs="*", help="figures: a run folder with blocks.txt; mc: every run folder")
    parser.add_argument("--sets", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_intermixed_args(argv)
    try:
        if arguments.action in ("bench", "agree"):
            results = blocks.run_all()
            model = Model(results)
            figures = model.figures() if arguments.action == "bench" else {}
            if arguments.action == "agree":
                folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
                blocks.run_deck("agree", folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
                figures = agreement(model, transistor_carry(folder))
        elif arguments.action == "figures":
            if len(arguments.folders) != 1:
                parser.error("figures needs one run folder")
            figures = Model(blocks.read_results(pathlib.Path(arguments.folders[0]) / "blocks.txt")).figures()
        else:
            runs = [blocks.read_results(pathlib.Path(folder) / "blocks.txt") for folder in arguments.folders]
            figures = {"samples": len(runs), **monte_carlo(spreads(runs), arguments.sets, seed=arguments.seed)}
    except (ValueError, OSError, KeyError) as error:
        print(f"model {arguments.action}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
