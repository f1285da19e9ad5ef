import math
import pathlib
import tomllib

import numpy as np
import pytest

from cenrad import blocks, linearity, model, nco, settling, stimulus


@pytest.fixture
def ideal(cases):
    return blocks.read_results(cases / "model_blocks_ideal.txt")


def test_ideal_ladder_has_no_inl(ideal):
    levels = model.Model(ideal).levels()
    summary = linearity.summary(levels)
    assert summary["inl_lsb"] < 1e-6
    assert summary["dnl_lsb"] < 1e-6
    assert levels[0] == pytest.approx(-0.5, abs=1e-9)
    assert levels[-1] == pytest.approx(0.5 - 1 / 1024, abs=1e-9)


def test_virtual_ground_offset_gives_the_nodal_figures(ideal):
    # an ideal ladder with 0.1 mV between the virtual grounds: 0.19 LSB INL at 171,
    # 0.07 LSB DNL at 512
    ideal["op_residual_uv_256"] = ideal["op_residual_uv_768"] = 100
    summary = linearity.summary(model.Model(ideal).levels())
    assert summary["inl_lsb"] == pytest.approx(0.193, abs=0.005)
    assert summary["inl_code"] in (171, 852)
    assert summary["dnl_lsb"] == pytest.approx(0.068, abs=0.005)


def test_virtual_ground_offset_sign_moves_inl_sign(ideal):
    inl = {}
    for residual in (100, -100):
        ideal["op_residual_uv_256"] = ideal["op_residual_uv_768"] = residual
        inl[residual], _, _ = linearity.endpoint_errors(model.Model(ideal).levels())
    assert inl[100][171] == pytest.approx(-inl[-100][171], rel=0.02)
    assert abs(inl[100][171]) > 0.15


def test_one_pole_settles_exponentially(ideal):
    # zeta 50 leaves one pole at w0 / (2 zeta), tau = 100 ns; a 512-code step to
    # half an LSB takes tau ln(1024)
    tau = 100e-9
    zeta = 50.0
    f0 = 2 * zeta / tau / (2 * math.pi)
    for side in "pn":
        for code in (256, 768):
            ideal[f"f0_{side}{code}_hz"] = f0
            ideal[f"zeta_{side}{code}"] = zeta
    took = model.Model(ideal).settling_time()
    assert took == pytest.approx(tau * math.log(1024), rel=0.01)


def test_slewing_delays_the_step(ideal):
    # each side moves 0.25 V: at 0.5 V/us that takes 0.5 us against the linear
    # response's 0.1 us at its steepest, so settling is 0.4 us later
    tau = 100e-9
    zeta = 50.0
    for side in "pn":
        for code in (256, 768):
            ideal[f"f0_{side}{code}_hz"] = 2 * zeta / tau / (2 * math.pi)
            ideal[f"zeta_{side}{code}"] = zeta
    ideal["slew_v_per_us"] = 0.5
    took = model.Model(ideal).settling_time()
    assert took == pytest.approx(tau * math.log(1024) + 0.4e-6, rel=0.02)


def test_step_response_known_points():
    tau = 1e-6
    slow = model.step_response(50 / tau / math.pi, 50.0, [tau, 3 * tau])
    assert slow == pytest.approx([1 - math.exp(-1), 1 - math.exp(-3)], abs=2e-3)
    ringing = model.step_response(1e6, 0.2, [0.5e-6 / math.sqrt(1 - 0.04)])
    assert ringing[0] > 1.5


def test_two_pole_fit_recovers_its_poles():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 1.3e6
    response = 1 / (1 + 2 * 0.6 * s / w0 + (s / w0) ** 2)
    f0, zeta = blocks.two_pole_fit(frequency, response)
    assert f0 == pytest.approx(1.3e6, rel=1e-3)
    assert zeta == pytest.approx(0.6, rel=1e-3)


class BowedModel(model.Model):
    """The ideal DAC with a known quadratic bow of `bow` LSB at both ends."""

    bow = 5.0

    def outputs(self, codes):
        outp, outn = super().outputs(codes)
        x = (np.asarray(codes) - 511.5) / 511.5
        return outp + self.bow * settling.LSB_V * x ** 2, outn


def test_static_bow_gives_its_second_harmonic(ideal):
    # x = A sin, so bow x^2 puts bow A^2 / 2 into the second harmonic
    amplitude = 10 ** (-1 / 20)
    expected = 20 * math.log10(amplitude * 511.5 / (BowedModel.bow * amplitude ** 2 / 2))
    figures = BowedModel(ideal).sine()
    assert figures["sfdr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["sfdr_error_db"] == pytest.approx(expected, abs=0.3)


def test_ideal_sine_is_limited_by_the_codes(ideal):
    figures = model.Model(ideal).sine()
    assert figures["sfdr_db"] == pytest.approx(figures["sfdr_codes_db"], abs=0.01)
    assert 77 < figures["sfdr_codes_db"] < 81
    assert figures["sfdr_error_db"] > 140


def test_sine_record_is_one_coprime_period():
    codes = model.sine_codes()
    assert len(codes) == 4096
    assert model.SINE_FCW == 339968
    assert math.gcd(model.SINE_CYCLES, len(codes)) == 1
    assert np.array_equal(codes, np.array(nco.nco_codes(model.SINE_FCW, 2 * len(codes)))[len(codes):])


# The model's spectrum path against injected errors. Each expected figure comes from
# the test's own sums, not from numpy's FFT or cenrad.spectrum.

def own_spectrum(record):
    """Amplitude of bins 1 to N/2 by a plain sum over the record."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    time = np.arange(count)
    amplitude = []
    for bins in np.array_split(np.arange(1, count // 2 + 1), 8):
        angle = 2 * np.pi * np.outer(bins, time) / count
        amplitude.append(np.hypot(np.cos(angle) @ record, np.sin(angle) @ record))
    return np.concatenate(amplitude)


def own_sfdr(record, reference=None, cycles=model.SINE_CYCLES):
    """SFDR of a record, or of the record less the reference on its least-squares line."""
    signal = own_spectrum(record)[cycles - 1]
    if reference is not None:
        design = np.column_stack([reference, np.ones(len(reference))])
        line, *_ = np.linalg.lstsq(design, record, rcond=None)
        record = record - design @ line
    spurs = np.delete(own_spectrum(record), cycles - 1)
    return 20 * math.log10(signal / np.max(spurs))


class LevelModel(model.Model):
    """The ideal DAC with its levels changed by `error(codes)`, in LSB."""

    def __init__(self, results, error):
        super().__init__(results)
        self.error = error

    def outputs(self, codes):
        outp, outn = super().outputs(codes)
        return outp + self.error(np.asarray(codes)) * settling.LSB_V, outn


def test_single_code_step_gives_its_odd_harmonics(ideal):
    # a step of d LSB at code 512 is a square wave on the sine's positive half: its
    # 3rd harmonic is 2 d / (3 pi) against a fundamental of A + 2 d / pi
    step = 1.0
    figures = LevelModel(ideal, lambda codes: step * (codes >= 512)).sine()
    expected = 20 * math.log10((nco.AMPLITUDE + 2 * step / math.pi) / (2 * step / (3 * math.pi)))
    assert expected == pytest.approx(66.65, abs=0.05)
    assert figures["sfdr_error_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(expected, abs=1.5)
    assert figures["spur_bin"] == 3 * model.SINE_CYCLES


def test_step_figures_follow_their_size(ideal):
    small = LevelModel(ideal, lambda codes: 0.5 * (codes >= 512)).sine()["sfdr_error_db"]
    large = LevelModel(ideal, lambda codes: 1.0 * (codes >= 512)).sine()["sfdr_error_db"]
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.05)


def reversed_bits(codes):
    return np.array([int(f"{code:010b}"[::-1], 2) for code in codes])


def test_reversed_bit_order(ideal):
    codes = model.sine_codes()
    figures = LevelModel(ideal, lambda played: reversed_bits(played) - played).sine()
    levels = reversed_bits(codes).astype(float)
    assert figures["sfdr_db"] == pytest.approx(own_sfdr(levels), abs=0.05)
    assert figures["sfdr_error_db"] == pytest.approx(own_sfdr(levels, codes), abs=0.05)
    assert figures["sfdr_db"] < 30


def test_doubled_lsb(ideal):
    codes = model.sine_codes()
    figures = LevelModel(ideal, lambda played: played & 1).sine()
    levels = (codes + (codes & 1)).astype(float)
    assert figures["sfdr_db"] == pytest.approx(own_sfdr(levels), abs=0.05)
    assert figures["sfdr_error_db"] == pytest.approx(own_sfdr(levels, codes), abs=0.05)
    assert figures["sfdr_error_db"] < figures["sfdr_codes_db"] - 3
    assert figures["sfdr_codes_db"] == pytest.approx(own_sfdr(codes.astype(float)), abs=0.05)


def test_clipped_sine_table(ideal):
    # a table whose top entries are cut at 400 of its 455 clips the peaks
    codes = model.sine_codes()
    clipped = np.clip(codes, 511 - 400, 512 + 400)
    figures = model.Model(ideal).sine(clipped)
    assert figures["sfdr_db"] == pytest.approx(own_sfdr(clipped.astype(float)), abs=0.05)
    assert figures["sfdr_db"] < 40


def test_truncated_sine_record_fails(ideal):
    dac = model.Model(ideal)
    for length in (4095, 2048):
        with pytest.raises(ValueError):
            dac.sine(model.sine_codes()[:length])


def test_garbled_sine_record_fails(ideal):
    dac = model.Model(ideal)
    codes = model.sine_codes()
    for wrong in (1024, -1):
        garbled = codes.copy()
        garbled[100] = wrong
        with pytest.raises(model.ModelError):
            dac.sine(garbled)
    samples = dac.settled_samples(codes, cyclic=True)
    samples[7] = np.nan
    with pytest.raises(ValueError):
        model.sine_figures(samples, codes)


def test_agreement_picks_the_worst_in_both_orders(ideal):
    dac = model.Model(ideal)
    codes = np.array([0, 100, 512, 1023])
    predicted = dac.settled_samples(codes)
    for first, second in ((0.1, -0.3), (-0.3, 0.1)):
        measured = predicted.copy()
        measured[1] += first * settling.LSB_V
        measured[2] += second * settling.LSB_V
        result = model.agreement(dac, measured, codes)
        assert result["err_lsb"] == pytest.approx(0.3, abs=1e-6)
        assert result["err_code"] == (512 if second == -0.3 else 100)


def row_limit(name):
    with open(pathlib.Path(__file__).parent.parent / "signoff" / "cenrad.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    return next(row for row in rows if row["name"] == name)


def test_agreement_sees_a_model_that_ignores_mismatch(ideal):
    # the "transistors" are a ladder with 0.05 % mismatch in every resistance, and the
    # model builds its ladder from the mean units
    generator = np.random.default_rng(4)
    mismatched = dict(ideal)
    names = ([f"series{k}_ohm" for k in range(1, 10)] + [f"leg_{side}{k}_ohm" for side in "pn" for k in range(10)]
             + ["termination_ohm"])
    for name in names:
        mismatched[name] = ideal[name] * (1 + 0.0005 * generator.standard_normal())
    measured = model.Model(mismatched).settled_samples(np.array(stimulus.CARRY_SEQUENCE))
    limit = row_limit("agree_line")
    assert limit["figure"] == "agree.err_line_lsb"
    blind = model.agreement(model.Model(ideal), measured)
    assert blind["err_line_lsb"] > limit["max"]
    assert model.agreement(model.Model(mismatched), measured)["err_line_lsb"] < 1e-6


def test_agreement_refuses_a_short_record(ideal):
    with pytest.raises(model.ModelError):
        model.agreement(model.Model(ideal), np.zeros(31))


def test_missing_block_result_fails(cases):
    with pytest.raises(blocks.BlockError, match="series5_ohm"):
        blocks.read_results(cases / "model_blocks_missing.txt")


def test_garbled_block_result_fails(cases):
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_results(cases / "model_blocks_garbled.txt")


def test_absent_block_results_fail(tmp_path):
    with pytest.raises(blocks.BlockError, match="no block results"):
        blocks.read_results(tmp_path / "blocks.txt")


def test_deck_log_values_once_each():
    log = "vgp_256 = 0.9\nresidual_uv_256 = -4.2\nresidual_uv_256 = -4.2\n"
    assert blocks.printed_values(log, ["vgp_256"]) == {"vgp_256": 0.9}
    with pytest.raises(blocks.BlockError):
        blocks.printed_values(log, ["residual_uv_256"])
    with pytest.raises(blocks.BlockError):
        blocks.printed_values(log, ["outp_256"])


def test_monte_carlo_doubles_with_sigma():
    def spread(sigma):
        return {
            "series": (np.full(9, 16e3), np.full(9, sigma)),
            "leg_p": np.full(10, 32e3), "leg_n": np.full(10, 32e3),
            "common": np.full(10, sigma / math.sqrt(2)), "side_p": np.zeros(10), "side_n": np.zeros(10),
            "termination": (32e3, sigma / math.sqrt(2)),
        }

    small = model.monte_carlo(spread(0.00025), sets=20, samples=5, seed=3)
    large = model.monte_carlo(spread(0.0005), sets=20, samples=5, seed=3)
    assert large["dnl_worst_p90_lsb"] == pytest.approx(2 * small["dnl_worst_p90_lsb"], rel=0.05)
    assert small["sample_fail_fraction"] == 0
    failing = model.monte_carlo(spread(0.004), sets=5, samples=5, seed=3)
    assert failing["set_fail_chance"] == 1


def test_spreads_split_common_and_side_parts():
    generator = np.random.default_rng(7)
    runs = []
    for _ in range(400):
        shared = 0.002 * generator.standard_normal(10)
        run = {f"series{k}_ohm": 16e3 * (1 + 0.001 * generator.standard_normal()) for k in range(1, 10)}
        run.update({f"leg_p{k}_ohm": 32e3 * (1 + shared[k] + 0.001 * generator.standard_normal()) for k in range(10)})
        run.update({f"leg_n{k}_ohm": 32e3 * (1 + shared[k]) for k in range(10)})
        run["termination_ohm"] = 45e3
        runs.append(run)
    spread = model.spreads(runs)
    assert np.sqrt(np.mean(spread["common"] ** 2)) == pytest.approx(0.002, rel=0.1)
    assert np.sqrt(np.mean(spread["side_p"] ** 2)) == pytest.approx(0.001, rel=0.15)
    assert np.sqrt(np.mean(spread["side_n"] ** 2)) < 4e-4
    with pytest.raises(model.ModelError):
        model.spreads(runs[:2])


def test_ladder_fit_recovers_unequal_resistances():
    generator = np.random.default_rng(5)
    truth = np.array([16e3] * 9 + [32.9e3] * 10 + [33.1e3] * 10 + [45e3]) * (1 + 0.01 * generator.standard_normal(30))
    ladder = blocks.ladder_from(truth, 1.4)
    points = [blocks.CORE_POINTS[index] for index in blocks.FIT_POINTS]
    codes = np.array([point[0] for point in points])
    steps = np.array([point[1] for point in points])
    current_p, current_n = blocks.ladder_currents(ladder, codes, steps)
    fitted, left = blocks.fit_ladder(codes, steps, current_p, current_n, 1.4)
    assert fitted == pytest.approx(truth, rel=1e-6)
    assert np.max(np.abs(left)) < 1e-12


def test_ladder_fit_that_does_not_converge_fails():
    ladder = blocks.ladder_from(np.array([16.2e3] * 9 + [32.9e3] * 21), 1.4)
    points = [blocks.CORE_POINTS[index] for index in blocks.FIT_POINTS]
    codes = np.array([point[0] for point in points])
    steps = np.array([point[1] for point in points])
    current_p, current_n = blocks.ladder_currents(ladder, codes, steps)
    with pytest.raises(blocks.BlockError, match="did not converge"):
        blocks.fit_ladder(codes, steps, current_p, current_n, 1.4, evaluations=4)


def ramps(first, second):
    """A record that moves 0.5 V at each edge at the given rates, in V/us."""
    time = np.linspace(0, 5e-6, 5001)
    value = np.full(len(time), 0.9)
    value -= np.clip((time - 1e-6) * first * 1e6, 0, 0.5)
    value += np.clip((time - 3e-6) * second * 1e6, 0, 0.5)
    return time, value


def test_slew_rate_takes_the_slower_edge_in_both_orders():
    assert blocks.slew_rate(*ramps(2.0, 1.0)) == pytest.approx(1e6, rel=0.01)
    assert blocks.slew_rate(*ramps(1.0, 2.0)) == pytest.approx(1e6, rel=0.01)


def test_slew_rate_of_a_step_that_does_not_move_fails():
    time, value = ramps(2.0, 1.0)
    with pytest.raises(blocks.BlockError):
        blocks.slew_rate(time, np.full(len(time), 0.9))
    with pytest.raises(blocks.BlockError):
        blocks.slew_rate(time[:3000], value[:3000])


def test_step_from_response_matches_known_networks():
    frequency = np.geomspace(1, 200e6, 333)
    s = 2j * np.pi * frequency
    tau = 100e-9
    times = blocks.STEP_TIMES
    one_pole = blocks.step_from_response(frequency, 1 / (1 + s * tau), times)
    assert one_pole == pytest.approx(1 - np.exp(-times / tau), abs=2e-4)
    w0 = 2 * np.pi * 1.3e6
    two_pole = blocks.step_from_response(frequency, 1 / (1 + 2 * 0.4 * s / w0 + (s / w0) ** 2), times)
    assert two_pole == pytest.approx(model.step_response(1.3e6, 0.4, times), abs=2e-4)


def test_step_from_response_refuses_a_short_sweep():
    frequency = np.geomspace(1, 1e6, 100)
    with pytest.raises(blocks.BlockError):
        blocks.step_from_response(frequency, 1 / (1 + 2j * np.pi * frequency * 100e-9), blocks.STEP_TIMES)


def test_step_responses_round_trip_and_refuse_a_garbled_table(tmp_path):
    steps = {name: np.linspace(0, 1, len(blocks.STEP_TIMES)) for name in blocks.STEP_COLUMNS}
    path = tmp_path / blocks.STEPS_FILE
    blocks.write_steps(path, steps)
    read = blocks.read_steps(path)
    assert read["n768"] == pytest.approx(steps["n768"], abs=1e-9)
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-5]) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:100] + ["0.1 x 0.2 0.3 0.4"] + lines[101:]) + "\n")
    for name in ("short.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(blocks.BlockError):
            blocks.read_steps(tmp_path / name)


def test_noise_parts_add_each_block_in_power():
    log = "\n".join([
        "onoise_total = 1.7e-05",
        "onoise_total_r.xdac.xservo.xrisop.x0.rbody = 3.000000e-06",
        "onoise_total_r.xdac.xservo.xrisop.x0.rbody_thermal = 3.000000e-06",
        "onoise_total_r.xdac.xservo.xrison.x0.rbody = 4.000000e-06",
        "onoise_total_r.xdac.xcore.xu1.rbody = 9.000000e-06",
        "onoise_total_r.xdac.xampn.xrd3a.x0.rbody = 1.000000e-06",
        "onoise_total_rref = 6.000000e-10",
        "onoise_total_r.xdac.xref.r1 = 8.000000e-10",
        "onoise_total_rcm = 2.500000e-07",
    ])
    parts = blocks.noise_parts(log)
    assert parts["noise_servo_uv"] == pytest.approx(5.0)
    assert parts["noise_reference_uv"] == pytest.approx(0.001)
    assert parts["noise_other_uv"] == pytest.approx(0.25)
    assert parts["noise_bias_uv"] == 0
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts("onoise_total = 1.7e-05\n")
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts("onoise_total_rcm = nan(ind)\n")
    with pytest.raises(blocks.BlockError):
        blocks.noise_parts("onoise_total_rcm = nan\n")


# The glitch term. A synthetic charge is put on each single bit's measured area, over
# the model's own settling, and the carries are composed from the bits.

UNIT_GATES = [32, 16, 8, 4, 2, 4, 2, 4, 8, 16]
GATE_CHARGE_LSB = 2 * 1.7 / 122


def with_charges(results, up, down, check_offsets=None):
    """Block results whose glitch steps carry the given bit charges over the model's own
    settling, with any offsets added to the check carry."""
    charged = dict(results)
    composed = model.Model(results)
    composed.charges = (np.asarray(up, dtype=float), np.asarray(down, dtype=float))
    for pair in blocks.GLITCH_STEPS + blocks.GLITCH_CHECKS:
        offset = (check_offsets or {}).get(pair, 0.0)
        charged[blocks.glitch_key(*pair)] = composed.transition_area(*pair) + offset
    return charged


def own_fit_rms(error, codes, first):
    """rms of an error left after a least-squares fit to the code, the two codes before
    it and a constant, from place `first` of the codes on."""
    codes = np.asarray(codes, dtype=float)
    rows = np.arange(first, len(codes))
    design = np.column_stack([codes[rows], codes[rows - 1], codes[rows - 2], np.ones(len(rows))])
    weights, *_ = np.linalg.lstsq(design, error, rcond=None)
    return math.sqrt(np.mean((error - design @ weights) ** 2))


def test_even_lsb_charge_gives_its_own_rms(ideal):
    # 0.3 LSB each time bit 0 moves, either way. Bit 0 moves on about half the codes
    # and the fit takes the mean out, so the rms is near 0.3 times 0.5.
    charge = 0.3
    up = np.zeros(10)
    up[0] = charge
    figures = model.Model(with_charges(ideal, up, up)).sine()
    codes = model.sine_codes()
    toggles = charge * np.abs(np.diff(codes & 1, prepend=codes[-1] & 1)).astype(float)
    expected = own_fit_rms(toggles, np.concatenate([codes[-2:], codes]), 2)
    assert expected == pytest.approx(charge * 0.5, rel=0.05)
    assert figures["glitch_rms_lsb"] == pytest.approx(expected, rel=1e-6)
    assert figures["sfdr_settled_db"] == pytest.approx(figures["sfdr_codes_db"], abs=0.01)


def test_sine_bench_record_gives_its_own_rms(ideal):
    charge = 0.3
    up = np.zeros(10)
    up[0] = charge
    figures = model.Model(with_charges(ideal, up, up)).sine_bench_figures()
    played = np.array(stimulus.sine_logic_codes())
    toggles = charge * np.abs(np.diff(played & 1, prepend=played[0] & 1)).astype(float)
    # the bench keeps the first two codes after the reset out of its fit
    first = stimulus.RESET_SLOTS + 2
    expected = own_fit_rms(toggles[first:], played, first)
    assert figures["glitch_rms_256_lsb"] == pytest.approx(expected, rel=1e-6)


def test_binary_weighted_charge_leaves_no_glitch(ideal):
    weight = 2.0 ** np.arange(10)
    figures = model.Model(with_charges(ideal, 0.01 * weight, -0.01 * weight)).sine()
    assert figures["glitch_rms_lsb"] < 1e-6
    assert figures["sfdr_period_error_db"] > 150


def test_unit_gate_charge_reads_as_the_review_found(ideal):
    # about 1.7 fC a unit gate into each virtual ground, 122 fC to the LSB: near -70 dBc
    # on the coprime 4096-code record, some 0.7 LSB rms
    charge = GATE_CHARGE_LSB * np.array(UNIT_GATES)
    dac = model.Model(with_charges(ideal, charge, -charge))
    figures = {**dac.sine(), **dac.sine_bench_figures()}
    assert figures["sfdr_db"] == pytest.approx(69.9, abs=1.0)
    assert figures["sfdr_db"] < figures["sfdr_settled_db"] - 5
    assert 0.6 < figures["glitch_rms_lsb"] < 0.9
    assert 0.6 < figures["glitch_rms_256_lsb"] < 0.9
    # without legs 0 and 1's charge the glitch falls away
    charge[:2] = 0
    trimmed = model.Model(with_charges(ideal, charge, -charge)).sine()
    assert trimmed["glitch_rms_lsb"] < figures["glitch_rms_lsb"] / 2


def test_superposition_holds_for_composed_carries(ideal):
    charge = GATE_CHARGE_LSB * np.array(UNIT_GATES)
    dac = model.Model(with_charges(ideal, charge, -charge))
    assert max(abs(value) for value in dac.superposition().values()) < 1e-9


def test_superposition_shows_a_carry_that_breaks_it(ideal):
    charge = GATE_CHARGE_LSB * np.array(UNIT_GATES)
    dac = model.Model(with_charges(ideal, charge, -charge, {(283, 228): -0.2}))
    left = dac.superposition()
    assert left[(283, 228)] == pytest.approx(-0.2, abs=1e-9)
    assert left[(228, 283)] == pytest.approx(0, abs=1e-9)


def test_model_without_glitch_areas_fails(ideal):
    for pair in blocks.GLITCH_STEPS:
        del ideal[blocks.glitch_key(*pair)]
    with pytest.raises(model.ModelError, match="glitch"):
        model.Model(ideal).sine()


def test_glitch_results_need_every_transition():
    transitions = blocks.GLITCH_STEPS + blocks.GLITCH_CHECKS
    areas = np.linspace(-1, 1, len(transitions))
    results = blocks.glitch_results(transitions, areas)
    assert results["glitch_484_539_lsb"] == pytest.approx(areas[transitions.index((484, 539))])
    with pytest.raises(blocks.BlockError, match="228 to 283"):
        blocks.glitch_results(transitions[:-2], areas[:-2])
    with pytest.raises(blocks.BlockError):
        blocks.glitch_results(transitions, areas[:-1])
    areas[3] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.glitch_results(transitions, areas)


def test_glitch_plan_measures_carry_steps_after_the_turns():
    codes, places = blocks.glitch_plan()
    measured = [(codes[k - 1], codes[k]) for k in places]
    assert measured == blocks.GLITCH_STEPS + blocks.GLITCH_CHECKS
    assert all(abs(new - old) <= 2 * blocks.GLITCH_REACH + 1 for old, new in measured)
    assert measured[:2] == [(512, 513), (513, 512)]
    assert (484, 539) in measured
    for bit in range(10):
        old, new = measured[2 * bit]
        assert (old ^ new) >> bit == 1
    assert blocks.GLITCH_CHECK == (228, 283)
    turns = codes[stimulus.RESET_SLOTS:places[0] - 1]
    assert turns == [511, 512] * stimulus.GLITCH_TURNS
