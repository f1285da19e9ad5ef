import math

import numpy as np
import pytest

from cenrad import blocks, linearity, model, settling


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
    assert BowedModel(ideal).sfdr_db() == pytest.approx(expected, abs=0.3)


def test_ideal_sine_is_limited_by_the_codes(ideal):
    assert model.Model(ideal).sfdr_db() > 66


def test_sine_record_must_repeat(ideal):
    with pytest.raises(model.ModelError):
        model.Model(ideal).sfdr_db(np.arange(4096) % 1024)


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


def test_slew_rate_takes_the_slower_edge_in_both_orders():
    time = np.arange(6) * 1e-6
    rise_fast = [0, 2, 2, 1, 1, 1]
    fall_fast = [2, 0, 0, 1, 1, 1]
    assert blocks.slew_rate(time, rise_fast) == pytest.approx(1e6)
    assert blocks.slew_rate(time, fall_fast) == pytest.approx(1e6)
    with pytest.raises(blocks.BlockError):
        blocks.slew_rate(time, [0, 1, 2, 3, 4, 5])
