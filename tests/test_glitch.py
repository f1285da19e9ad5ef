import numpy as np
import pytest

from cenrad import glitch, post, settling, stimulus

LSB = settling.LSB_V
PERIOD = stimulus.PERIOD
TAU = 100e-9
PULSE = 5e-9
PLAYED = glitch.codes()


def waveform(charges, tau=TAU):
    """The output of a DAC that settles on each code with one time constant and puts
    charges[j] (LSB of area) into the output at transition j, as a pulse t e^(-t/5 ns)."""
    stop = stimulus.stop_time(len(PLAYED))
    fine = np.arange(0, 200e-9, 0.05e-9)
    time = np.unique(np.concatenate(
        [np.arange(0, stop, 2e-9), [stop]] + [stimulus.update_time(k) + fine for k in range(1, len(PLAYED))]
    ))
    value = np.full(time.shape, float(PLAYED[0]))
    for k in range(1, len(PLAYED)):
        start = stimulus.update_time(k)
        after = time >= start
        step = PLAYED[k] - PLAYED[k - 1]
        value[after] += step * (1 - np.exp(-(time[after] - start) / tau))
    for place, charge in zip(glitch.PLACES, charges):
        start = stimulus.update_time(place)
        after = time >= start
        since = time[after] - start
        value[after] += charge * PERIOD / PULSE ** 2 * since * np.exp(-since / PULSE)
    return time, value * LSB


def settling_areas(tau=TAU):
    """The linear settling's area of each transition, worked out in closed form."""
    share = tau / PERIOD * (1 - np.exp(-PERIOD / tau))
    return -glitch.steps() * share


def bit_charges(per_bit, up_sign=1.0, down_sign=-1.0):
    """A charge for every transition: per_bit[b] for bit b up, down_sign over up_sign of
    it for bit b down, and the sum over the flipped bits for each carry."""
    charges = []
    for old, new in glitch.TRANSITIONS:
        total = 0.0
        for bit in range(stimulus.BITS):
            before, after = (old >> bit) & 1, (new >> bit) & 1
            if after > before:
                total += up_sign * per_bit[bit]
            elif after < before:
                total += down_sign * per_bit[bit]
        charges.append(total)
    return np.array(charges)


def test_plan_plays_every_bit_and_carry_after_the_reset_codes():
    assert PLAYED[:stimulus.RESET_SLOTS] == [stimulus.nco.RESET_CODE] * stimulus.RESET_SLOTS
    assert len(glitch.TRANSITIONS) == 2 * stimulus.BITS + 6
    for bit in range(stimulus.BITS):
        up, down = glitch.bit_places(bit)
        assert glitch.TRANSITIONS[up][1] - glitch.TRANSITIONS[up][0] == 1 << bit
        assert glitch.TRANSITIONS[down][0] - glitch.TRANSITIONS[down][1] == 1 << bit
    for low, high in [(255, 256), (511, 512), (767, 768)]:
        assert glitch.index(low, high) + 1 == glitch.index(high, low)
    for place, (old, new) in zip(glitch.PLACES, glitch.TRANSITIONS):
        assert (PLAYED[place - 1], PLAYED[place]) == (old, new)


def test_every_bit_changes_twice_before_it_is_measured():
    for bit in range(stimulus.BITS):
        first = min(glitch.bit_places(bit))
        changes = sum(((PLAYED[k - 1] ^ PLAYED[k]) >> bit) & 1 for k in range(1, glitch.PLACES[first]))
        assert changes >= 2 * stimulus.GLITCH_TURNS


def test_areas_of_settling_alone():
    areas = glitch.areas(*waveform(np.zeros(len(glitch.TRANSITIONS))))
    assert areas == pytest.approx(settling_areas(), rel=1e-5, abs=1e-4)
    assert glitch.beyond_settling(areas) == pytest.approx(np.zeros(len(areas)), abs=1e-4)
    assert glitch.non_binary(areas) == pytest.approx(np.zeros(len(areas)), abs=1e-4)


def test_areas_carry_known_charges():
    charges = np.linspace(-0.6, 0.8, len(glitch.TRANSITIONS))
    areas = glitch.areas(*waveform(charges))
    assert areas == pytest.approx(settling_areas() + charges, rel=1e-5, abs=1e-4)


def test_binary_weighted_charge_has_no_non_binary_part():
    per_bit = [0.002 * (1 << bit) for bit in range(stimulus.BITS)]
    areas = glitch.areas(*waveform(bit_charges(per_bit)))
    assert glitch.non_binary(areas) == pytest.approx(np.zeros(len(areas)), abs=1e-4)
    assert glitch.beyond_settling(areas) == pytest.approx(np.zeros(len(areas)), abs=1e-4)
    assert glitch.weighted_slope(areas) == pytest.approx(settling_areas()[0] + 0.002, abs=1e-5)


def test_unit_gate_charge_on_the_low_legs():
    # a charge in proportion to each leg's unit gates, moving one way up and the other down
    gates = [32, 16, 8, 4, 2, 4, 2, 4, 8, 16]
    per_bit = [0.01 * count for count in gates]
    charges = bit_charges(per_bit)
    areas = glitch.areas(*waveform(charges))
    top = 1 << (stimulus.BITS - 1)
    referred = charges - per_bit[-1] / top * glitch.steps()
    assert glitch.beyond_settling(areas) == pytest.approx(referred, abs=1e-4)
    assert glitch.beyond_settling(areas)[glitch.bit_places(0)[0]] == pytest.approx(0.32, abs=1e-3)
    step = glitch.steps()
    slope = np.dot(charges, step) / np.dot(step, step)
    assert glitch.non_binary(areas) == pytest.approx(charges - slope * step, abs=1e-4)


def test_even_charge_is_not_taken_for_settling():
    # the same charge on a bit's step up and down is never in proportion to the step
    per_bit = [0.05] * stimulus.BITS
    charges = bit_charges(per_bit, up_sign=1.0, down_sign=1.0)
    areas = glitch.areas(*waveform(charges))
    assert glitch.settling_slope(areas) == pytest.approx(settling_areas()[0], abs=1e-6)
    assert glitch.beyond_settling(areas) == pytest.approx(charges, abs=1e-4)
    carry = glitch.index(511, 512)
    assert glitch.non_binary(areas)[carry] == pytest.approx(0.5, abs=1e-3)


def write_glitch(folder, charges):
    time, value = waveform(charges)
    lines = ["time vout"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, value)]
    (folder / "glitch.txt").write_text("\n".join(lines) + "\n")


def test_post_prints_each_transition_and_the_worst(tmp_path, capsys):
    charges = np.zeros(len(glitch.TRANSITIONS))
    charges[glitch.bit_places(0)[0]] = 0.3
    charges[glitch.index(511, 512)] = -0.4
    write_glitch(tmp_path, charges)
    assert post.main(["glitch", "--dir", str(tmp_path)]) == 0
    figures = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["beyond_b0_up_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["beyond_b0_down_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["beyond_c511_512_lsb"] == pytest.approx(-0.4, abs=1e-3)
    assert figures["area_c511_512_lsb"] == pytest.approx(-0.4 + settling_areas()[glitch.index(511, 512)], abs=1e-3)
    assert figures["beyond_worst_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["non_binary_worst_lsb"] == pytest.approx(0.4, abs=2e-3)
    assert len([name for name in figures if name.startswith("non_binary_b")]) == 2 * stimulus.BITS


def test_missing_glitch_table_fails(tmp_path, capsys):
    assert post.main(["glitch", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
