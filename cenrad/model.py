"""Error model of the Cenrad DAC, fed by the block benches of one corner and sample.

| term | equation | block result that feeds it |
|---|---|---|
| ladder currents | nodal solution of the 30 fitted resistances, i_p and i_n at each code | core alone: series{k}_ohm, leg_p{k}_ohm, leg_n{k}_ohm, termination_ohm, vref at the core |
| virtual grounds | vgp = vcm + offset_p + g outp, vgn = vgp - residual, g from the two operating points | converters: op_offset_p_uv, op_residual_uv, op_outp, op_outn at 256 and 768 |
| outputs | out = vg - (Rf + Rwire) i | core alone: feedback_p_ohm, feedback_n_ohm; converters: op_wire_p_uv, op_wire_n_uv |
| INL, DNL | endpoint line through the 1024 levels | the three rows above |
| step | out(t) = out0 + step y(t - t_slew), y from Re H(jw) of the closed loop | converters: AC current into vgp and out of vgn at 256 and 768 (converter_steps.txt) |
| slewing | t_slew = step / SR - step / (step max dy/dt) where the linear rate is above SR | amplifiers alone: slew_v_per_us from an inverting stage whose output moves 0.5 V |
| settled sample | sample = out - step (1 - y(1.99 us - t_slew)) | the step and slewing rows |
| glitch | period average = settled sample + settling area + sum of each changed bit's charge; bit k's charge = area of the step across its carry - settling area - the lower bits' charges | glitch steps in the whole circuit: glitch_{old}_{new}_lsb for the steps up and down across each bit's carry, up to 27 codes either side (blocks.GLITCH_STEPS), and 228 to 283 each way as the check |
| sine | SFDR of the period averages of 83 cycles in 4096 NCO codes (sfdr_db), of the settled samples (sfdr_settled_db), of the codes alone (sfdr_codes_db), and of the settled samples less the codes on their fitted line (sfdr_error_db); the rms of the averages less the three-tap fit on that record (glitch_rms_lsb) and on the sine bench's 256 codes (glitch_rms_256_lsb) | every row above |
| noise | 4kT (Rp^2 Y_pp + Rn^2 Y_nn - 2 Rp Rn Y_pn) + 4kT (Rp + Rn) + e_n^2 ((1 + Rp Y_pp)^2 + (1 + Rn Y_nn)^2), integrated from 100 Hz to 100 kHz, plus the measured shares | ladder admittance Y from the fitted ladder; amplifiers alone: en_{f}hz_v; noise parts: noise_servo_uv, noise_bias_uv, noise_reference_uv, noise_other_uv |

Run as `python3 -m cenrad.model bench` (the model bench), `agree` (the model
against a transistor run of the carry sequence), `figures FOLDER` (the figures again
from a run's block results) or `mc FOLDER...` (a Monte Carlo of the ladder from the
sigmas of several model runs).
"""

import argparse
import copy
import math
import os
import pathlib
import sys

import numpy as np

from cenrad import blocks, linearity, nco, period, post, rebuild, settling, spectrum, stimulus
from cenrad.waveform import read_table

BITS = linearity.BITS
CODES = linearity.CODES
VCM = rebuild.VCM
BOLTZMANN = 1.380649e-23
SINE_CYCLES = 83
SINE_SAMPLES = 4096
SINE_FCW = SINE_CYCLES * (1 << nco.PHASE_BITS) // SINE_SAMPLES
NOISE_BAND = (100.0, 100e3)
NOISE_PARTS = ("servo", "bias", "reference", "other")
SETTLE_BAND_LSB = 0.5
# time points of one code period for the settling area
AREA_POINTS = 2001


class ModelError(ValueError):
    pass


def sine_codes():
    """One whole period of the NCO's sine: 83 cycles in 4096 codes, coprime, so
    every phase of the record is a different code."""
    if SINE_FCW * SINE_SAMPLES != SINE_CYCLES << nco.PHASE_BITS:
        raise ModelError(f"{SINE_CYCLES} cycles in {SINE_SAMPLES} codes is no whole frequency word")
    return np.array(nco.nco_codes(SINE_FCW, SINE_SAMPLES))


def sine_figures(samples, codes, averages=None, cycles=SINE_CYCLES):
    """The sine's figures. sfdr_db, which the rows judge, is the SFDR of the period
    averages, what the electrode sees. sfdr_settled_db is that of the settled samples,
    sfdr_codes_db that of the codes alone, and sfdr_error_db that of the settled samples
    less the ideal codes on their fitted line. sfdr_period_error_db and glitch_rms_lsb
    are the spur and the rms of the averages less the sine bench's three-tap fit.
    Without averages the settled samples stand in for them."""
    codes = np.asarray(codes)
    averages = samples if averages is None else averages
    if len(codes) != SINE_SAMPLES or len(samples) != SINE_SAMPLES or len(averages) != SINE_SAMPLES:
        raise ModelError(f"a sine record holds {SINE_SAMPLES} codes, not {len(codes)} codes and {len(samples)} samples")
    # the record repeats, so the two codes before the first are the last two
    taps = np.concatenate([codes[-(period.TAPS - 1):], codes])
    first = period.TAPS - 1
    return {
        "sfdr_db": spectrum.sfdr_db(averages, cycles),
        "spur_bin": spectrum.worst_spur_bin(averages, cycles),
        "sfdr_settled_db": spectrum.sfdr_db(samples, cycles),
        "sfdr_codes_db": spectrum.sfdr_db(codes, cycles),
        "sfdr_error_db": spectrum.error_sfdr_db(samples, codes, cycles),
        "sfdr_period_error_db": period.period_error_sfdr_db(averages, taps, first, 0, cycles),
        "period_error_spur_bin": period.period_error_spur_bin(averages, taps, first, 0, cycles),
        "glitch_rms_lsb": period.period_error_rms(averages, taps, first, 0) / settling.LSB_V,
    }


# Static part: the ladder with the measured resistances

class Model:
    """The DAC as its blocks measured it.

    Each output is its virtual ground less the feedback unit and its wire times the
    current the ladder delivers there. vgp sits at vcm plus amp P's offset and moves
    with its output by the amplifier's finite gain; vgn sits where the servo left it
    (the residual below vgp) and moves with its own output likewise, since the servo's
    90 Hz loop does not follow the codes.
    """

    def __init__(self, results, steps=None):
        self.results = results
        self.steps = steps
        self.steepest_rate = {}
        self.charges = None
        self.all_outputs = None
        self.area_shares = {}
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
        codes = np.asarray(codes)
        if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes >= CODES)):
            raise ModelError(f"codes must be a list of integers from 0 to {CODES - 1}")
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

    # Dynamic part: each converter's step response at the nearer of the step's codes

    def response(self, side, code, time):
        """Share of a step that a converter has made after `time` seconds: the step
        response taken from its measured closed-loop response, or from its two fitted
        poles where no measured response is given."""
        fitted = nearest_converter_code(code)
        time = np.asarray(time, dtype=float)
        if self.steps is None:
            return step_response(self.results[f"f0_{side}{fitted}_hz"], self.results[f"zeta_{side}{fitted}"], time)
        return np.interp(time, blocks.STEP_TIMES, self.steps[f"{side}{fitted}"])

    def steepest(self, side, code):
        """Largest rate of the unit step response, per second."""
        fine = np.linspace(0, 2 * stimulus.PERIOD, 40001)
        return float(np.max(np.diff(self.response(side, code, fine))) / (fine[1] - fine[0]))

    def step_fraction(self, side, code, time, step=0.0):
        """Share of a step of `step` volts that a converter has made after `time`
        seconds. Where the linear response would move faster than the amplifier can
        slew, the step is delayed by the time that the slewing loses."""
        delay = self.slew_delay(side, code, step)
        return self.response(side, code, np.maximum(np.asarray(time, dtype=float) - delay, 0.0))

    def slew_delay(self, side, code, step):
        rate = self.results["slew_v_per_us"] * 1e6
        key = (side, nearest_converter_code(code))
        if key not in self.steepest_rate:
            self.steepest_rate[key] = self.steepest(side, code)
        peak = abs(step) * self.steepest_rate[key]
        return abs(step) / rate - abs(step) / peak if peak > rate else 0.0

    def settled_samples(self, codes, hold=stimulus.PERIOD - stimulus.SAMPLE_LEAD, cyclic=False):
        """Each code's output when it is sampled, from the code before it through each
        converter's step response. The first code has settled fully, or with `cyclic`
        follows the last."""
        codes = np.asarray(codes)
        outp, outn = self.outputs(codes)
        samples = outp - outn
        for index in range(0 if cyclic else 1, len(codes)):
            code = codes[index]
            step_p, step_n = outp[index] - outp[index - 1], outn[index] - outn[index - 1]
            left_p = -step_p * (1 - self.step_fraction("p", code, hold, step_p))
            left_n = -step_n * (1 - self.step_fraction("n", code, hold, step_n))
            samples[index] += left_p - left_n
        return samples

    def settling_time(self, first=256, second=768, band_lsb=SETTLE_BAND_LSB):
        """Worst time to settle within the band, over both directions of the step. As
        in the settle bench, each code is held for two periods, and the final value
        is the one read at the end of the hold."""
        worst = 0.0
        time = np.linspace(0, 2 * stimulus.PERIOD, 40001)
        for start, end in ((first, second), (second, first)):
            outp, outn = self.outputs(np.array([start, end]))
            step_p, step_n = outp[1] - outp[0], outn[1] - outn[0]
            move_p = step_p * self.step_fraction("p", end, time, step_p)
            move_n = step_n * self.step_fraction("n", end, time, step_n)
            vout = outp[0] - outn[0] + move_p - move_n
            final = np.interp(2 * stimulus.PERIOD - stimulus.SAMPLE_LEAD, time, vout)
            took = settling.settling_time(time, vout, 0.0, stimulus.PERIOD * 0.999, final, band_lsb * settling.LSB_V)
            worst = max(worst, took)
        return worst

    # Glitch term: what each change adds to its period's average

    def settling_area(self, old, new):
        """Period average less the settled sample of a step from `old` to `new`, in LSB,
        from the converters' step responses with slewing."""
        if self.all_outputs is None:
            self.all_outputs = self.outputs(np.arange(CODES))
        area = 0.0
        for side, sign, out in (("p", 1, self.all_outputs[0]), ("n", -1, self.all_outputs[1])):
            step = out[new] - out[old]
            if step != 0:
                area += sign * step * self.area_share(side, new, step)
        return area / settling.LSB_V

    def area_share(self, side, code, step):
        """Area of a unit step on one side: the share of its move made, averaged over the
        period, less the share made at the sample. Without slewing it does not depend on
        the step's size, so it is kept for each converter and slewing delay."""
        key = (side, nearest_converter_code(code), self.slew_delay(side, code, step))
        if key not in self.area_shares:
            time = np.linspace(0, stimulus.PERIOD, AREA_POINTS)
            fraction = self.response(side, code, np.maximum(time - key[2], 0.0))
            end = np.interp(stimulus.PERIOD - stimulus.SAMPLE_LEAD, time, fraction)
            self.area_shares[key] = np.trapezoid(fraction, time) / stimulus.PERIOD - end
        return self.area_shares[key]

    def bit_charges(self):
        """Each bit's charge up and down, in LSB of period average, from the steps across
        the carries: each step's measured area, less the model's own settling area of
        that step, less the charges of the lower bits that it turns. Whatever the model
        misses of the settling, and whatever the lower bits carry into the higher ones,
        grows in proportion to the bit's weight, and the three-tap fit takes it out
        again."""
        if self.charges is None:
            up, down = np.zeros(BITS), np.zeros(BITS)
            for bit in range(BITS):
                low, high = blocks.glitch_step(bit)
                lower = (1 << bit) - 1
                up[bit] = self.beyond_settling(low, high) - self.composed(low & lower, high & lower, up, down)
                down[bit] = self.beyond_settling(high, low) - self.composed(high & lower, low & lower, up, down)
            self.charges = up, down
        return self.charges

    @staticmethod
    def composed(old, new, up, down):
        rising = np.array([(new & ~old) >> bit & 1 for bit in range(BITS)])
        falling = np.array([(old & ~new) >> bit & 1 for bit in range(BITS)])
        return float(rising @ up + falling @ down)

    def beyond_settling(self, old, new):
        key = blocks.glitch_key(old, new)
        if key not in self.results:
            raise ModelError(f"no glitch area {key}; did the glitch steps deck run?")
        return self.results[key] - self.settling_area(old, new)

    def charge(self, old, new):
        """Charge of a change, by superposition of its bits' charges, in LSB."""
        return self.composed(old, new, *self.bit_charges())

    def transition_area(self, old, new):
        return self.settling_area(old, new) + self.charge(old, new)

    def superposition(self):
        """The check carry's measured area less the area composed from the bits' charges,
        in LSB, each way, keyed by (old, new)."""
        return {pair: self.beyond_settling(*pair) - self.charge(*pair) for pair in blocks.GLITCH_CHECKS}

    def period_averages(self, codes, cyclic=False):
        """Each code's output averaged over its period: the settled sample plus the area
        of the change that brought the code. The first code has held from the start, or
        with `cyclic` follows the last."""
        codes = np.asarray(codes)
        averages = self.settled_samples(codes, cyclic=cyclic)
        areas = {}
        for index in range(0 if cyclic else 1, len(codes)):
            pair = (int(codes[index - 1]), int(codes[index]))
            if pair[0] == pair[1]:
                continue
            if pair not in areas:
                areas[pair] = self.transition_area(*pair)
            averages[index] += areas[pair] * settling.LSB_V
        return averages

    def sine_bench_figures(self):
        """The sine bench's record (reset codes, then 5 cycles in 256 NCO codes) through
        the same period averages and fit as the bench."""
        played = np.array(stimulus.sine_logic_codes())
        first = stimulus.RESET_SLOTS
        averages = self.period_averages(played)[first:]
        cycles = stimulus.SINE_CYCLES
        skip = post.SINE_START_PERIODS
        return {
            "glitch_rms_256_lsb": period.period_error_rms(averages, played, first, skip) / settling.LSB_V,
            "sfdr_period_error_256_db": period.period_error_sfdr_db(averages, played, first, skip, cycles),
            "period_error_256_spur_bin": period.period_error_spur_bin(averages, played, first, skip, cycles),
        }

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
        """The band's noise: the model's own terms, and the measured shares of the
        servo, bias, reference and wires added in power."""
        frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 400)
        power = np.trapezoid(self.noise_density(frequency) ** 2, frequency)
        power += sum((self.results[f"noise_{group}_uv"] * 1e-6) ** 2 for group in NOISE_PARTS)
        return math.sqrt(power)

    # The figures of the model bench

    def sine(self, codes=None):
        """The sine's figures. The record is one period of a sine that repeats, so the
        code before the first is the last."""
        codes = sine_codes() if codes is None else np.asarray(codes, dtype=int)
        samples = self.settled_samples(codes, cyclic=True)
        return sine_figures(samples, codes, self.period_averages(codes, cyclic=True))

    def figures(self):
        levels = self.levels()
        summary = linearity.summary(levels)
        return {
            **self.sine(),
            **self.sine_bench_figures(),
            "glitch_superposition_lsb": max(abs(value) for value in self.superposition().values()),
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


def nearest_converter_code(code):
    return min(blocks.CONVERTER_CODES, key=lambda measured: abs(measured - code))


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
            bench = arguments.action == "bench"
            results = blocks.run_all(noise=bench, glitch=bench)
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            model = Model(results, blocks.read_steps(folder / blocks.STEPS_FILE))
            if arguments.action == "bench":
                figures = model.figures()
            else:
                blocks.run_deck("agree", folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
                figures = agreement(model, transistor_carry(folder))
        elif arguments.action == "figures":
            if len(arguments.folders) != 1:
                parser.error("figures needs one run folder")
            folder = pathlib.Path(arguments.folders[0])
            model = Model(blocks.read_results(folder / "blocks.txt"), blocks.read_steps(folder / blocks.STEPS_FILE))
            figures = model.figures()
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
