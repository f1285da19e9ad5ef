import numpy as np
import pytest

from cenrad import nco, rebuild, stimulus


def level_at(points, when):
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    return np.interp(when, times, levels)


@pytest.mark.parametrize("codes", [stimulus.CARRY_SEQUENCE, stimulus.sine_codes(), stimulus.STEP_CODES])
def test_latch_sees_each_code_while_it_is_transparent(codes):
    # the latch is open from the falling edge that updates code k to the next rise
    points = [stimulus.bit_points(codes, bit) for bit in range(stimulus.BITS)]
    for k, code in enumerate(codes):
        opens = max(0.0, stimulus.update_time(k))
        closes = stimulus.update_time(k) + stimulus.PERIOD / 2
        for when in (opens, closes):
            bits = [level_at(points[bit], when) for bit in range(stimulus.BITS)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code


def test_data_moves_only_while_the_clock_is_high():
    for k in range(1, 40):
        rise = stimulus.FIRST_RISE + (k - 1) * stimulus.PERIOD
        fall = rise + stimulus.PERIOD / 2
        start = stimulus.data_time(k)
        assert rise + stimulus.EDGE < start and start + stimulus.EDGE < fall
        assert stimulus.update_time(k) == pytest.approx(fall)


def test_bit_zero_is_the_lsb():
    points = stimulus.bit_points([0, 1], 0)
    assert level_at(points, stimulus.sample_time(1)) == 1
    assert level_at(stimulus.bit_points([0, 1], 9), stimulus.sample_time(1)) == 0


def test_sine_codes():
    codes = stimulus.sine_codes()
    assert len(codes) == 256
    assert codes[0] == 512
    amplitude = (max(codes) - min(codes)) / 2
    assert amplitude == pytest.approx(511.5 * 10 ** (-1 / 20), abs=1)


def test_carry_sequence_spans_the_range():
    assert stimulus.CARRY_SEQUENCE[0] == 0 and stimulus.CARRY_SEQUENCE[-1] == 1023
    assert len(stimulus.CARRY_SEQUENCE) == 32


def test_inl_list_plays_the_set_once_then_the_checks():
    order = stimulus.inl_order()
    count = len(rebuild.set_codes())
    assert count == 56
    assert sorted(order[:count]) == sorted(set(order[:count]))
    assert set(order[:count]) == {0} | {1 << k for k in range(10)} | {(1 << j) | (1 << k) for j in range(10) for k in range(j)}
    assert order[count:] == stimulus.CHECK_CODES
    assert order[0] != 0


def pwl_points(text, bit):
    line = next(line for line in text.splitlines() if line.startswith(f"vd{bit} "))
    fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(value.rstrip("n")) * 1e-9 for value in fields[0::2]]
    levels = [1.0 if value == "{vdd}" else 0.0 for value in fields[1::2]]
    return times, levels


def test_held_list_plays_each_code_through_its_hold_with_the_clock_low():
    codes = [5, 1023, 0, 512]
    text = stimulus.held_sources("trial", codes)
    assert "vclk clk_source 0 0" in text
    for k, code in enumerate(codes):
        for when in (stimulus.held_update_time(k) + 2 * stimulus.EDGE,
                     stimulus.held_sample_time(k, stimulus.SETTLE_WINDOW), stimulus.held_sample_time(k)):
            bits = [np.interp(when, *pwl_points(text, bit)) for bit in range(stimulus.BITS)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code
    assert f".csparam tstop = {4 * stimulus.HOLD_TIME:.9g}" in text


def test_held_samples_fall_late_in_their_own_hold():
    for k in range(3):
        start, end = stimulus.held_update_time(k), stimulus.held_update_time(k + 1)
        before, last = stimulus.held_sample_time(k, stimulus.SETTLE_WINDOW), stimulus.held_sample_time(k)
        assert start + stimulus.HOLD_TIME / 2 < before < last < end


def test_out_of_range_code_is_refused():
    with pytest.raises(ValueError):
        stimulus.sources("bad", [0, 1024])


def test_committed_sources_are_current(tmp_path):
    stimulus.main(["--check"])


def test_every_source_rises_in_time_through_long_lists():
    # Two ends of an edge written to six digits once met on one time point after 1 ms.
    texts = [stimulus.held_sources("inl", stimulus.inl_order())]
    texts += [stimulus.sweep_deck(part) for part in range(stimulus.SWEEP_PARTS)]
    texts += [stimulus.sources("sine", stimulus.sine_codes())]
    for text in texts:
        for bit in range(stimulus.BITS):
            times, _ = pwl_points(text, bit)
            assert np.all(np.diff(times) > 0)


def test_each_sweep_deck_plays_its_own_part():
    for part in range(stimulus.SWEEP_PARTS):
        text = stimulus.sweep_deck(part)
        codes = stimulus.sweep_part_codes(part)
        assert f"let part = 0 * vout + {part}" in text
        for k, code in enumerate(codes):
            when = stimulus.held_sample_time(k)
            bits = [np.interp(when, *pwl_points(text, bit)) for bit in range(stimulus.BITS)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code


def source_points(text, name):
    """(time, level 0 or 1) of a PWL or constant source in a generated file."""
    for line in text.splitlines():
        parts = line.split(None, 3)
        if parts and parts[0] == name:
            if not parts[3].startswith("pwl("):
                return [(0.0, 1 if parts[3] == "{vdd}" else 0)]
            items = parts[3][4:-1].split()
            return [(float(t[:-1]) * 1e-9, 1 if v == "{vdd}" else 0) for t, v in zip(items[::2], items[1::2])]
    raise AssertionError(f"no source {name}")


def test_register_sees_each_code_at_its_falling_edge():
    codes = stimulus.func_logic_codes()
    text = stimulus.logic_sources("func_logic", codes, 0, 0)
    reset = source_points(text, "vrst")
    first = stimulus.RESET_SLOTS
    for k in range(first, len(codes)):
        edge = stimulus.update_time(k)
        bits = [level_at(source_points(text, f"vcode{bit}"), edge) for bit in range(stimulus.BITS)]
        assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == codes[k]
        assert level_at(reset, edge) == 1
    # reset holds from the operating point through the first falling edge
    assert level_at(reset, 0.0) == 0 and level_at(reset, stimulus.update_time(1)) == 0
    assert codes[:first] == [512] * first and codes[first:] == stimulus.CARRY_SEQUENCE


def test_reset_slots_follow_the_logic_release():
    # rst_n rises before the falling edge of slot 2, and the two-flop release holds
    # 512 through slots 2 and 3
    text = stimulus.logic_sources("func_logic", stimulus.func_logic_codes(), 0, 0)
    reset = source_points(text, "vrst")
    assert level_at(reset, stimulus.update_time(2) - 1e-9) == 1
    assert level_at(reset, stimulus.update_time(1) + 1e-9) == 0
    assert stimulus.RESET_SLOTS == 2 + nco.RELEASE_SLOTS == 4


def test_sine_bench_sets_the_word_and_the_mode():
    text = stimulus.logic_sources("sine_logic", stimulus.sine_logic_codes(), 1, stimulus.SINE_FCW)
    word = sum(level_at(source_points(text, f"vfcw{bit}"), 0.0) * (1 << bit) for bit in range(24))
    assert word == 5 * 2**16
    assert all(level_at(source_points(text, f"voffset{bit}"), 0.0) == 0 for bit in range(8))
    assert level_at(source_points(text, "vmode"), 0.0) == 1
    first = stimulus.RESET_SLOTS
    codes = stimulus.sine_logic_codes()
    assert codes[:first] == [512] * first
    # 5 table points a clock from phase 0: sin(2 pi 5 / 256) at -1 dBFS is 55.8 LSB
    assert codes[first:first + 3] == [512, 567, 622]
    assert codes[first:] == nco.nco_codes(5 * 2**16, 256)


@pytest.mark.parametrize("codes, mode, fcw", [([512, 1024], 0, 0), ([512], 2, 0), ([512], 1, 1 << 24), ([512], 1, -1)])
def test_bad_logic_inputs_fail(codes, mode, fcw):
    with pytest.raises(ValueError):
        stimulus.logic_sources("bad", codes, mode, fcw)


def test_transparent_list_changes_each_code_at_its_update_time():
    codes = stimulus.glitch_codes()
    text = stimulus.transparent_sources("glitch", codes)
    assert "vclk clk_source 0 0" in text
    for k, code in enumerate(codes):
        start = max(0.0, stimulus.update_time(k))
        for when in (start + 2 * stimulus.EDGE, stimulus.sample_time(k)):
            bits = [np.interp(when, *pwl_points(text, bit)) for bit in range(stimulus.BITS)]
            assert sum(int(round(level)) << bit for bit, level in enumerate(bits)) == code
    for bit in range(stimulus.BITS):
        times, _ = pwl_points(text, bit)
        assert np.all(np.diff(times) > 0)
    assert f".csparam tstop = {stimulus.stop_time(len(codes)):.9g}" in text


def test_glitch_list_starts_with_the_reset_codes():
    codes, places = stimulus.glitch_plan()
    assert codes[:stimulus.RESET_SLOTS] == [nco.RESET_CODE] * stimulus.RESET_SLOTS
    assert min(places) > stimulus.RESET_SLOTS
