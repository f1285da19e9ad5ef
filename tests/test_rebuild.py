import numpy as np
import pytest

from cenrad import linearity, post, rebuild, stimulus

from test_post import write_parts

CODES = np.arange(1024)
LSB = 1.0 / 1024
SET = rebuild.set_codes()
VCM = rebuild.VCM


def mismatched_ladder(seed, gate_ohms=465.0, gate_sigma=0.003, side=0.003, unit_sigma=2.7e-4):
    """A ladder with unit mismatch and equal-drop switches that differ leg to leg and
    side to side."""
    rng = np.random.default_rng(seed)

    def units(count):
        return rebuild.UNIT_OHMS * (1 + unit_sigma * rng.standard_normal(count))

    scale = 2.0 ** (5 - np.arange(10))
    switch_p = gate_ohms * scale * (1 + gate_sigma * rng.standard_normal(10))
    switch_n = gate_ohms * (1 + side) * scale * (1 + gate_sigma * rng.standard_normal(10))
    return rebuild.Ladder(
        series=units(9), legs=units(10) + units(10), termination=units(2).sum(),
        switch_p=switch_p, switch_n=switch_n, dummy=32 * gate_ohms, feedback=tuple(units(2)),
    )


def apart(ladder, difference):
    return ladder.output(CODES, VCM + difference / 2, VCM - difference / 2)


def following(ladder, offset, slope):
    """Output and vgp - vgn when the difference is offset + slope * vout."""
    vg = np.full(len(CODES), offset)
    for _ in range(8):
        vout = apart(ladder, vg)
        vg = offset + slope * vout
    return vout, vg


def largest_difference(levels, reference):
    _, _, lsb = linearity.endpoint_errors(reference)
    return linearity.worst((levels - reference) / lsb)


def played(levels, vg=0.0):
    vg = np.broadcast_to(np.asarray(vg, dtype=float), levels.shape)
    return rebuild.rebuild(SET, levels[SET], vg[SET])["levels"]


def binary_levels(weights):
    return rebuild.bit_matrix(CODES) @ np.asarray(weights, dtype=float) * LSB


# the nodal model

def test_ideal_ladder_spans_full_scale_with_the_right_sign():
    vout = rebuild.Ladder().output(CODES)
    assert vout[0] == pytest.approx(-0.5, abs=1e-12)
    assert vout[1023] == pytest.approx(0.5 - LSB, abs=1e-12)
    assert linearity.summary(vout)["inl_lsb"] < 1e-9


def test_sensitivity_of_known_codes():
    # all legs on vgp: outp = 2 vgp - vref, outn = vgn; only the MSB on vgn: 1.5 on each side
    slope = rebuild.sensitivity([0, 512, 171])
    assert slope[0] == pytest.approx(1.5, abs=1e-9)
    assert slope[1] == pytest.approx(1.5, abs=1e-9)
    assert slope[2] > 3


# the quadratic form

def test_grounds_apart_break_single_bit_superposition_but_not_the_pairs():
    vout = apart(rebuild.Ladder(), 1e-4)
    true = linearity.summary(vout)
    assert true["inl_lsb"] == pytest.approx(0.193, abs=0.002)
    assert true["dnl_lsb"] == pytest.approx(0.068, abs=0.002)

    singles = vout[0] + rebuild.bit_matrix(CODES) @ np.array([vout[1 << k] - vout[0] for k in range(10)])
    guess = linearity.summary(singles)
    assert guess["inl_lsb"] == pytest.approx(0.388, abs=0.002)
    assert guess["dnl_lsb"] == pytest.approx(0.524, abs=0.002)

    assert largest_difference(played(vout), vout)[0] < 1e-9


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_pairs_rebuild_a_mismatched_ladder_with_unequal_switches(seed):
    vout = apart(mismatched_ladder(seed), 1e-4)
    assert largest_difference(played(vout, 1e-4), vout)[0] < 1e-4


def test_an_offset_that_follows_the_output_is_taken_out():
    ladder = mismatched_ladder(4, gate_ohms=0.0)
    vout, vg = following(ladder, 20e-6, 3e-5)
    result = rebuild.rebuild(SET, vout[SET], vg[SET])
    assert result["vg_offset"] == pytest.approx(20e-6, rel=1e-6)
    assert result["vg_slope"] == pytest.approx(3e-5, rel=1e-6)
    assert largest_difference(result["levels"], vout)[0] < 1e-4
    # ignoring vgp - vgn leaves a cubic error the pairs cannot hold
    assert largest_difference(played(vout), vout)[0] > 0.05


@pytest.mark.parametrize("codes, message", [
    (SET[:-1], "lacks codes \\[768\\]"),
    (SET + [3], "more than once"),
    (SET + [7], "not in the linearity set"),
])
def test_a_missing_repeated_or_foreign_code_fails(codes, message):
    levels = np.zeros(len(codes))
    with pytest.raises(rebuild.RebuildError, match=message):
        rebuild.rebuild(codes, levels, levels)


def test_levels_and_codes_must_agree():
    with pytest.raises(rebuild.RebuildError):
        rebuild.rebuild(SET, np.zeros(len(SET) - 1), 0.0)
    levels = np.linspace(-0.5, 0.5, len(SET))
    levels[4] = np.nan
    with pytest.raises(rebuild.RebuildError):
        rebuild.rebuild(SET, levels, 0.0)


# the linearity cases through the rebuild

@pytest.mark.parametrize("code", [512, 768])
def test_single_code_step_is_rebuilt_at_its_code_and_size(code):
    # 512 is a single bit's weight, 768 a pair term alone
    levels = -0.5 + CODES * LSB
    levels[code:] += 0.3 * LSB
    result = linearity.summary(played(levels))
    assert result["dnl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_reversed_bit_order_is_rebuilt():
    levels = binary_levels([2 ** (9 - bit) for bit in range(10)])
    result = linearity.summary(played(levels))
    assert result["dnl_lsb"] == pytest.approx(1021, abs=1)
    assert result["dnl_code"] == 512


def test_doubled_lsb_is_rebuilt():
    weights = [2 ** bit for bit in range(10)]
    weights[0] = 2
    result = linearity.summary(played(binary_levels(weights)))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=2e-3)
    assert result["inl_code"] == 1


# the bench's table

def bench_table(folder, by_code, vg=1e-4, unsettled=None):
    """A table of the inl bench in which each code holds its level; unsettled maps a
    code to how far the early part of its hold sits off that level."""
    unsettled = unsettled or {}
    rows = []
    for k, code in enumerate(stimulus.inl_order()):
        start, stop = stimulus.held_update_time(k), stimulus.held_update_time(k + 1)
        late = stop - stimulus.SETTLE_WINDOW / 2
        early = by_code[code] + unsettled.get(code, 0.0)
        rows += [(start + 1e-9, early), (late - 1e-9, early), (late, by_code[code]), (stop - 1e-9, by_code[code])]
    rows[0] = (0.0, rows[0][1])
    lines = ["time vout vg"] + [f"{t:.12e} {v:.10e} {vg:.6e}" for t, v in rows]
    (folder / "inl_set.txt").write_text("\n".join(lines) + "\n")
    return rows


def printed(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_bench_figures_of_a_known_ladder(tmp_path, capsys):
    bench_table(tmp_path, apart(rebuild.Ladder(), 1e-4))
    assert post.main(["inl", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["inl_lsb"] == pytest.approx(0.193, abs=0.002)
    assert figures["dnl_lsb"] == pytest.approx(0.068, abs=0.002)
    assert figures["vg_residual_uv"] == pytest.approx(100, rel=1e-4)
    assert figures["rebuild_err_lsb"] < 1e-3
    assert figures["hold_change_lsb"] < 1e-3


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_bench_reports_the_code_that_moved_most_in_its_hold(tmp_path, capsys, first, second):
    bench_table(tmp_path, apart(rebuild.Ladder(), 0.0), 0.0, {96: first * LSB, 852: -second * LSB})
    assert post.main(["inl", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["hold_change_lsb"] == pytest.approx(max(first, second), abs=1e-3)
    assert figures["hold_change_code"] == (96 if first > second else 852)


def test_bench_check_code_off_the_rebuild_is_reported(tmp_path, capsys):
    levels = apart(rebuild.Ladder(), 0.0)
    levels[1023] += 0.1 * LSB  # not in the set, so only the played check moves
    bench_table(tmp_path, levels, 0.0)
    assert post.main(["inl", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["rebuild_err_lsb"] == pytest.approx(0.1, abs=2e-3)
    assert figures["rebuild_err_code"] == 1023


@pytest.mark.parametrize("case, message", [
    ("inl_set_truncated.txt", "cut short"),
    ("inl_set_garbled.txt", "not a number"),
    ("inl_set_no_vg.txt", "lacks column 'vg'"),
])
def test_bad_bench_table_fails(tmp_path, capsys, cases, case, message):
    (tmp_path / "inl_set.txt").write_text((cases / case).read_text())
    assert post.main(["inl", "--dir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_short_bench_table_fails(tmp_path, capsys):
    rows = bench_table(tmp_path, apart(rebuild.Ladder(), 0.0))
    lines = (tmp_path / "inl_set.txt").read_text().splitlines()
    (tmp_path / "inl_set.txt").write_text("\n".join(lines[: len(rows) // 2]) + "\n")
    assert post.main(["inl", "--dir", str(tmp_path)]) == 1
    assert "ends at" in capsys.readouterr().err


# the set against a full sweep

def test_compare_finds_the_code_where_sweep_and_set_differ(tmp_path, capsys):
    levels = apart(mismatched_ladder(5), 0.0)
    (tmp_path / "set").mkdir()
    bench_table(tmp_path / "set", levels, 0.0)
    swept = levels.copy()
    swept[300] += 0.25 * LSB
    parts = write_parts(tmp_path, swept)
    assert post.main(["compare", "--dir", str(tmp_path / "set")] + parts) == 0
    figures = printed(capsys)
    assert figures["diff_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert figures["diff_code"] == 300
    assert figures["played_diff_lsb"] < 1e-3


def test_compare_with_part_of_the_full_play_fails(tmp_path, capsys):
    levels = apart(mismatched_ladder(6), 0.0)
    (tmp_path / "set").mkdir()
    bench_table(tmp_path / "set", levels, 0.0)
    parts = write_parts(tmp_path, levels)
    assert post.main(["compare", "--dir", str(tmp_path / "set")] + [parts[0], parts[3], parts[7]]) == 1
    assert "missing [1, 2, 4, 5, 6]" in capsys.readouterr().err


def test_compare_needs_the_endpoints(tmp_path, capsys):
    levels = apart(rebuild.Ladder(), 0.0)
    (tmp_path / "set").mkdir()
    bench_table(tmp_path / "set", levels, 0.0)
    points = tmp_path / "points"
    points.mkdir()
    for code in (0, 171, 852):
        (points / f"point_{code}").write_text(f" vdd vout vg\n 1.8 {levels[code]:.10e} 0.0\n")
    assert post.main(["compare", "--dir", str(tmp_path / "set"), str(points)]) == 1
    assert "codes 0 and 1023" in capsys.readouterr().err


def test_compare_with_operating_points(tmp_path, capsys):
    levels = apart(mismatched_ladder(7), 0.0)
    (tmp_path / "set").mkdir()
    bench_table(tmp_path / "set", levels, 0.0)
    points = tmp_path / "points"
    points.mkdir()
    for code in (0, 171, 852, 1023):
        offset = -0.3 * LSB if code == 852 else 0.0
        (points / f"point_{code}").write_text(f" vdd vout vg\n 1.8 {levels[code] + offset:.10e} 1.0e-06\n")
    assert post.main(["compare", "--dir", str(tmp_path / "set"), str(points)]) == 0
    figures = printed(capsys)
    assert figures["sweep_codes"] == 4
    assert figures["diff_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["diff_code"] == 852
    assert figures["played_diff_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_badly_named_point_fails(tmp_path, capsys):
    (tmp_path / "set").mkdir()
    bench_table(tmp_path / "set", apart(rebuild.Ladder(), 0.0), 0.0)
    (tmp_path / "point_x").write_text(" vdd vout vg\n 1.8 0.1 0.0\n")
    assert post.main(["compare", "--dir", str(tmp_path / "set"), str(tmp_path)]) == 1
    assert "point_CODE" in capsys.readouterr().err


# Steps off the bit-pair boundaries. The rebuild sees only errors of bit-pair form, so a
# step between two pair codes is rebuilt at the next pair code above it, and only the
# check codes played directly can tell.

def check_error(levels):
    """rebuild_err_lsb of an inl record that holds these levels, at equal virtual grounds."""
    result = rebuild.rebuild(SET, levels[SET], 0.0)
    checks = post.CORE_CHECKS
    return np.max(np.abs(rebuild.played_check(result, checks, np.zeros(len(checks))) - levels[checks])) / LSB


def stepped(code, size=0.3):
    levels = -0.5 + CODES * LSB
    levels[code:] += size * LSB
    return levels


def test_a_step_between_pair_codes_is_rebuilt_at_the_pair_code_above():
    result = linearity.summary(played(stepped(700)))
    assert result["dnl_code"] == 768
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=2e-3)


def pair_form(code, error):
    """The quadratic form's value at a code from the errors of the set's codes inside it:
    the pairs once, each single bit n - 2 times less, code 0 (n - 1)(n - 2) / 2 times."""
    bits = [1 << k for k in range(10) if code >> k & 1]
    count = len(bits)
    pairs = sum(error(a | b) for i, a in enumerate(bits) for b in bits[i + 1:])
    return pairs - (count - 2) * sum(error(bit) for bit in bits) + (count - 1) * (count - 2) / 2 * error(0)


@pytest.mark.parametrize("code", [1000, 600, 300, 100])
def test_check_codes_catch_a_step_off_the_pairs(tmp_path, capsys, code):
    def error(played):
        return 0.3 if played >= code else 0.0

    misses = {check: abs(pair_form(check, error) - error(check)) for check in post.CORE_CHECKS}
    worst = max(misses, key=misses.get)
    assert misses[worst] >= 0.3

    bench_table(tmp_path, stepped(code), 0.0)
    assert post.main(["inl", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["rebuild_err_lsb"] == pytest.approx(misses[worst], abs=0.01)
    assert figures["rebuild_err_code"] == worst


def test_steps_that_the_check_codes_do_not_see():
    # A single 0.3 LSB step on an ideal ladder, at each code in turn. At the pair codes
    # 256, 512 and 768 the rebuild is exact; between 193 and 255 and between 641 and 767
    # it puts the step at 256 or 768, and no check code moves.
    unseen = [code for code in range(1, 1024) if check_error(stepped(code)) <= 0.05]
    assert unseen == list(range(193, 257)) + [512] + list(range(641, 769))


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending rebuild_pair_form): a 0.3 LSB step at "
                   "code 700 is rebuilt at 768, and rebuild_err stays at 0 against its 0.05 LSB row")
def test_check_codes_catch_a_step_at_code_700(tmp_path, capsys):
    bench_table(tmp_path, stepped(700), 0.0)
    assert post.main(["inl", "--dir", str(tmp_path)]) == 0
    assert printed(capsys)["rebuild_err_lsb"] > 0.05
