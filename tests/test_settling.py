import math

import numpy as np
import pytest

from cenrad import settling, stimulus

LSB = settling.LSB_V


def exponential(time, start, before, after, tau):
    value = np.full_like(time, before)
    late = time >= start
    value[late] = after + (before - after) * np.exp(-(time[late] - start) / tau)
    return value


def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 4e-6, 40001)
    value = exponential(time, 1e-6, 0.0, 0.25, 0.1e-6)
    took = settling.settling_time(time, value, 1e-6, 2e-6, 0.25, 0.5 * LSB)
    assert took == pytest.approx(0.1e-6 * math.log(0.25 / (0.5 * LSB)), rel=1e-3)


def test_falling_step_settles_the_same():
    time = np.linspace(0, 4e-6, 40001)
    value = exponential(time, 1e-6, 0.25, 0.0, 0.1e-6)
    took = settling.settling_time(time, value, 1e-6, 2e-6, 0.0, 0.5 * LSB)
    assert took == pytest.approx(0.1e-6 * math.log(0.25 / (0.5 * LSB)), rel=1e-3)


def test_unsettled_output_returns_the_window():
    time = np.linspace(0, 4e-6, 4001)
    value = exponential(time, 1e-6, 0.0, 0.25, 2e-6)
    assert settling.settling_time(time, value, 1e-6, 2e-6, 0.25, 0.5 * LSB) == pytest.approx(2e-6)


def step_record(tau_up, tau_down):
    codes = stimulus.STEP_CODES
    time = np.linspace(0, stimulus.stop_time(len(codes)), 200001)
    up, down = stimulus.update_time(1), stimulus.update_time(3)
    value = np.full_like(time, -0.25)
    rising = (time >= up) & (time < down)
    value[rising] = 0.25 - 0.5 * np.exp(-(time[rising] - up) / tau_up)
    falling = time >= down
    start = value[np.nonzero(falling)[0][0] - 1]
    value[falling] = -0.25 + (start + 0.25) * np.exp(-(time[falling] - down) / tau_down)
    return time, value


@pytest.mark.parametrize("tau_up, tau_down, worst", [(0.1e-6, 0.2e-6, 0.2e-6), (0.2e-6, 0.1e-6, 0.2e-6)])
def test_step_settling_takes_the_slower_direction(tau_up, tau_down, worst):
    time, value = step_record(tau_up, tau_down)
    took = settling.step_settling(time, value)
    assert took == pytest.approx(worst * math.log(0.5 / (0.5 * LSB)), rel=2e-3)


def test_endpoint_error_finds_a_code_off_the_line():
    codes = np.array(stimulus.CARRY_SEQUENCE)
    samples = -0.5 + codes * 0.98e-3
    samples[codes == 512] += 0.6 * 0.98e-3
    error, code = settling.endpoint_error(codes, samples)
    assert error == pytest.approx(0.6, abs=1e-6)
    assert code == 512


def test_endpoint_error_refuses_a_falling_output():
    codes = np.array(stimulus.CARRY_SEQUENCE)
    with pytest.raises(settling.SettlingError):
        settling.endpoint_error(codes, 0.5 - codes * 1e-3)


def test_average_power_of_a_delivering_source():
    time = np.linspace(0, 10e-6, 101)
    current = -np.where(time < 5e-6, 1e-3, 3e-3)
    power = settling.average_power(time, np.full_like(time, 1.8), current, 0, 10e-6)
    assert power == pytest.approx(1.8 * 2e-3, rel=1e-2)


def test_samples_outside_the_record_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(settling.SettlingError):
        settling.settled_samples(time, time, 3)


def scaled_record(up_volts, down_volts):
    """The step list with a fast settling, moving up_volts up and down_volts back."""
    codes = stimulus.STEP_CODES
    time = np.linspace(0, stimulus.stop_time(len(codes)), 200001)
    up, down = stimulus.update_time(1), stimulus.update_time(3)
    value = np.zeros_like(time)
    rising = (time >= up) & (time < down)
    value[rising] = up_volts * (1 - np.exp(-(time[rising] - up) / 0.1e-6))
    falling = time >= down
    value[falling] = up_volts - down_volts * (1 - np.exp(-(time[falling] - down) / 0.1e-6))
    return time, value


def test_flat_output_fails():
    codes = stimulus.STEP_CODES
    time = np.linspace(0, stimulus.stop_time(len(codes)), 2001)
    with pytest.raises(settling.SettlingError):
        settling.step_settling(time, np.full_like(time, 0.1))


def test_undersized_step_fails():
    # 3 LSB where the codes ask for 512
    time, value = scaled_record(3 * LSB, 3 * LSB)
    with pytest.raises(settling.SettlingError, match="LSB"):
        settling.step_settling(time, value)


@pytest.mark.parametrize("up, down", [(512, 440), (440, 512)])
def test_one_short_step_fails(up, down):
    time, value = scaled_record(up * LSB, down * LSB)
    with pytest.raises(settling.SettlingError):
        settling.step_settling(time, value)


@pytest.mark.parametrize("gain, passes", [(1.03, True), (0.97, True), (1.08, False), (0.92, False)])
def test_record_lsb_against_the_nominal_lsb(gain, passes):
    time, value = scaled_record(512 * LSB * gain, 512 * LSB * gain)
    if passes:
        took = settling.step_settling(time, value)
        assert took == pytest.approx(0.1e-6 * math.log(512 * gain / 0.5), rel=2e-3)
    else:
        with pytest.raises(settling.SettlingError, match="record's LSB"):
            settling.step_settling(time, value)


def test_step_sizes_returns_the_record_lsb():
    time, value = scaled_record(512 * LSB * 1.02, 512 * LSB * 1.02)
    assert settling.step_sizes(time, value, stimulus.STEP_CODES) == pytest.approx(1.02 * LSB, rel=1e-4)


def test_step_that_does_not_return_fails():
    # the record's LSB is within 2 % of nominal, but the first step overshoots its code by 7 %
    time, value = scaled_record(540 * LSB, 484 * LSB)
    with pytest.raises(settling.SettlingError, match="moved"):
        settling.step_settling(time, value)
