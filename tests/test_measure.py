"""Tests of the waveform and bitstream measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import ideal_loop
import sdm_measure as measure
from sdm_measure import MeasurementError


# codes and bits

def test_codes_follow_up_and_dn():
    assert list(measure.codes_from_bits([1, 0, 0, 1], [0, 1, 0, 1])) == [1, -1, 0, 0]


def test_codes_refuse_levels_other_than_bits():
    with pytest.raises(MeasurementError):
        measure.codes_from_bits([1, 0.5], [0, 0])


def test_logic_levels_refuse_a_middle_voltage():
    assert list(measure.logic_levels([0.1, 1.7], 1.8)) == [0, 1]
    with pytest.raises(MeasurementError):
        measure.logic_levels([0.1, 0.9], 1.8)


# triangular mean

def test_triangular_mean_of_a_constant():
    assert measure.triangular_mean(np.full(288, 0.5)) == pytest.approx(0.5, abs=1e-12)


def test_triangular_mean_ignores_the_settling_cycles():
    codes = np.zeros(288)
    codes[:32] = 1
    assert measure.triangular_mean(codes) == 0


def test_triangular_mean_weights_the_middle_most():
    middle, edge = np.zeros(288), np.zeros(288)
    middle[32 + 128] = 1
    edge[32] = 1
    assert measure.triangular_mean(middle) > 100 * measure.triangular_mean(edge) > 0
    assert measure.triangular_mean(middle) == pytest.approx(1 / 128, rel=0.01)


def test_triangular_mean_needs_the_whole_window():
    with pytest.raises(MeasurementError):
        measure.triangular_mean(np.zeros(287))


def test_ideal_loop_mean_at_quarter_scale():
    codes = ideal_loop.run(np.full(288, 0.25))
    assert measure.triangular_mean(codes) == pytest.approx(0.25, abs=0.002)


# sinc3 tracking

def test_sinc3_has_unit_gain_and_94_taps():
    impulse = np.zeros(200)
    impulse[0] = 1
    response = measure.sinc3(np.concatenate([np.zeros(100), impulse]))
    taps = response[100:]
    assert np.count_nonzero(taps > 1e-12) == 94
    assert np.sum(taps) == pytest.approx(1.0)


def test_tracking_error_of_a_perfect_stream_is_zero():
    n = np.arange(288)
    inputs = 0.4 * np.sin(2 * np.pi * n / 256)
    assert measure.tracking_error(inputs / 0.8, inputs) == pytest.approx(0, abs=1e-12)


def test_tracking_error_of_an_offset():
    n = np.arange(288)
    inputs = 0.4 * np.sin(2 * np.pi * n / 256)
    assert measure.tracking_error(inputs / 0.8 + 0.001, inputs) == pytest.approx(0.1, rel=1e-6)
    assert measure.tracking_error(inputs / 0.8 - 0.002, inputs) == pytest.approx(0.2, rel=1e-6)


def test_tracking_error_sees_a_late_stream():
    n = np.arange(288)
    inputs = 0.4 * np.sin(2 * np.pi * n / 256)
    late = np.roll(inputs, 1) / 0.8
    expected = 100 * 0.5 * 2 * np.sin(np.pi / 256) / np.sqrt(2)
    assert measure.tracking_error(late, inputs) == pytest.approx(expected, rel=0.1)


def test_tracking_error_of_the_ideal_loop_and_its_slips():
    n = np.arange(288)
    sine = 0.5 * np.sin(2 * np.pi * n / 256)
    ideal = measure.tracking_error(ideal_loop.run(sine, resonator=2.8e-3), 0.8 * sine)
    stuck = measure.tracking_error(ideal_loop.run(sine, resonator=2.8e-3, dn_stuck=True), 0.8 * sine)
    no_x2 = measure.tracking_error(ideal_loop.run(sine, resonator=2.8e-3, summer=(1, 4, 0)), 0.8 * sine)
    assert ideal < 0.03
    assert no_x2 > 0.3
    assert stuck > 10


def test_tracking_error_needs_288_cycles_and_numbers():
    with pytest.raises(MeasurementError):
        measure.tracking_error(np.zeros(200), np.zeros(200))
    inputs = np.zeros(288)
    inputs[150] = np.nan
    with pytest.raises(MeasurementError):
        measure.tracking_error(np.zeros(288), inputs)


# settling

def _step(tau, start=10e-9, end=410e-9, step=0.2, points=20001):
    times = np.linspace(0, end, points)
    values = np.where(times < start, 0.0, step * (1 - np.exp(-(times - start) / tau)))
    return times, values


def test_settle_time_of_an_exponential():
    times, values = _step(5e-9)
    found = measure.settle_time(times, values, 10e-9, 410e-9, 0.2e-3)
    assert found == pytest.approx(5e-9 * np.log(1000), rel=0.01)


def test_settle_band_catches_a_slow_tail():
    # residual of 0.15% of the step at 40 ns must fail a 40 ns row; 0.05% must pass
    slow = 40e-9 / np.log(1 / 0.0015)
    fast = 40e-9 / np.log(1 / 0.0005)
    assert measure.settle_time(*_step(slow), 10e-9, 410e-9, 0.2e-3) > 40e-9
    assert measure.settle_time(*_step(fast), 10e-9, 410e-9, 0.2e-3) < 40e-9


def test_settle_time_takes_the_last_entry_of_a_ringing_step():
    times = np.linspace(0, 410e-9, 40001)
    t = np.clip(times - 10e-9, 0, None)
    values = 0.2 * (1 - np.exp(-t / 8e-9) * np.cos(2 * np.pi * t / 10e-9))
    found = measure.settle_time(times, values, 10e-9, 410e-9, 0.2e-3)
    assert found > 8e-9 * np.log(1000) - 5e-9
    first_entry = t[np.argmax(np.abs(values - 0.2) < 0.2e-3)]
    assert found > first_entry


def test_settle_time_is_counted_from_the_start():
    early = measure.settle_time(*_step(5e-9, start=10e-9), 10e-9, 410e-9, 0.2e-3)
    late = measure.settle_time(*_step(5e-9, start=30e-9), 30e-9, 410e-9, 0.2e-3)
    assert late == pytest.approx(early, rel=0.01)


def test_settle_time_refuses_bad_windows():
    times, values = _step(5e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(times, values, 10e-9, 500e-9, 0.2e-3)
    ramp = np.linspace(0, 1, times.size)
    with pytest.raises(MeasurementError):
        measure.settle_time(times, ramp, 10e-9, 410e-9, 0.2e-3)


def _second_order(zeta, step=0.2, start=10e-9, end=410e-9, points=40001):
    times = np.linspace(0, end, points)
    t = np.clip(times - start, 0, None)
    omega = 2 * np.pi * 50e6
    damped = omega * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return times, step * response


def test_overshoot_of_a_second_order_step():
    # 60 degrees of phase margin in a two-pole loop, zeta = 0.614, gives 8.8%
    for zeta in (0.3, 0.614):
        expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
        found = measure.overshoot(*_second_order(zeta), 10e-9, 410e-9)
        assert found == pytest.approx(expected, rel=0.01)


def test_overshoot_follows_the_sign_of_the_step():
    times, values = _second_order(0.3)
    rising = measure.overshoot(times, values, 10e-9, 410e-9)
    assert measure.overshoot(times, -values, 10e-9, 410e-9) == pytest.approx(rising, rel=1e-9)
    assert measure.overshoot(times, 1.0 - values, 10e-9, 410e-9) == pytest.approx(rising, rel=1e-9)


def test_overshoot_of_an_exponential_is_zero():
    assert measure.overshoot(*_step(5e-9), 10e-9, 410e-9) == 0.0


def test_overshoot_ignores_the_step_size():
    small = measure.overshoot(*_second_order(0.3, step=0.1), 10e-9, 410e-9)
    large = measure.overshoot(*_second_order(0.3, step=0.4), 10e-9, 410e-9)
    assert small == pytest.approx(large, rel=1e-9)


def test_overshoot_refuses_bad_input():
    times, values = _second_order(0.3)
    with pytest.raises(MeasurementError):
        measure.overshoot(times, values, 10e-9, 500e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(times, np.zeros(times.size), 10e-9, 410e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(times[::-1], values, 10e-9, 410e-9)
    with pytest.raises(MeasurementError):
        measure.overshoot(times, values[:-1], 10e-9, 410e-9)


# phase margin

def _two_pole(gain, pole1, pole2):
    frequencies = np.logspace(2, 10, 2001)
    s = 2j * np.pi * frequencies
    return frequencies, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_a_two_pole_loop():
    frequencies, loop = _two_pole(1000, 1e4, 1e7)
    crossing = frequencies[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 1e7))
    assert measure.phase_margin(frequencies, loop) == pytest.approx(expected, abs=0.5)
    assert 50 < expected < 60


def test_phase_margin_is_signed():
    frequencies = np.logspace(2, 10, 2001)
    s = 2j * np.pi * frequencies
    loop = 1000 / ((1 + s / (2 * np.pi * 1e5)) ** 3)
    assert measure.phase_margin(frequencies, loop) < -30


def test_worse_margin_in_either_order():
    assert measure.worse_margin(72.0, 55.0) == 55.0
    assert measure.worse_margin(55.0, 72.0) == 55.0
    assert measure.worse_margin(-10.0, 45.0) == -10.0


def test_phase_margin_refuses_a_loop_without_crossing():
    frequencies, loop = _two_pole(0.5, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequencies, loop)


# decisions from waveforms

def _clocked(codes, supply=1.8, period=100e-9, step=0.5e-9, start=1e-6, hold=100e-9):
    """A clock and up/dn waveforms that hold each code from 2 ns after a falling edge."""
    times = np.arange(0, start + period * (len(codes) + 1), step)
    phase = np.mod(times - 50e-9, period)
    clock = np.where(phase < period / 2, supply, 0.0)
    up = np.zeros_like(times)
    dn = np.zeros_like(times)
    for n, code in enumerate(codes):
        fall = start + n * period
        window = (times >= fall + 2e-9) & (times < fall + hold + 2e-9)
        up[window] = supply * (code > 0)
        dn[window] = supply * (code < 0)
    return times, clock, up, dn


def test_decisions_read_each_code_once():
    codes = np.array([1, 0, -1, -1, 0, 1, 1, 0])
    times, clock, up, dn = _clocked(codes)
    found, edges = measure.decisions(times, clock, up, dn, 1.8, 0.99e-6, len(codes))
    assert list(found) == list(codes)
    assert edges[0] == pytest.approx(1e-6, abs=1e-9)


def test_decisions_follow_the_falling_edge_and_the_sign():
    # codes held for 60 ns only, so a reading timed from the rising edge finds zeros
    codes = np.array([1, -1, 1, -1, 1, -1])
    times, clock, up, dn = _clocked(codes, hold=60e-9)
    found, _ = measure.decisions(times, clock, up, dn, 1.8, 0.99e-6, len(codes), delay=45e-9)
    assert list(found) == list(codes)
    swapped, _ = measure.decisions(times, clock, dn, up, 1.8, 0.99e-6, len(codes), delay=45e-9)
    assert list(swapped) == list(-codes)
    late, _ = measure.decisions(times, clock, up, dn, 1.8, 0.99e-6, len(codes), delay=95e-9)
    assert not np.any(late)


def test_decisions_need_enough_edges():
    times, clock, up, dn = _clocked(np.ones(10))
    with pytest.raises(MeasurementError):
        measure.decisions(times, clock, up, dn, 1.8, 0.99e-6, 20)


# loop coefficients

def _states(resonator=2.8e-3, a1=0.5, a2=1.0, weights=(1.0, 4.0, 2.0), cycles=288, leak=0.0, a1_dac=None):
    a1_dac = a1 if a1_dac is None else a1_dac
    n = np.arange(cycles)
    u = 0.5 * np.sin(2 * np.pi * n / 256 + 0.3)
    x1 = x2 = 0.0
    rows = []
    for value in u:
        y = weights[0] * value + weights[1] * x1 + weights[2] * x2
        code = float(y > 0.5) - float(y < -0.5)
        rows.append((value, code, x1, x2, 0.1 * (y - 0.5), 0.1 * (y + 0.5)))
        x1, x2 = (1 - leak) * x1 + a1 * value - a1_dac * code - resonator * x2, (1 - leak) * x2 + a2 * x1
    u, codes, s1, s2, high, low = (np.array(column) for column in zip(*rows))
    return 0.8 * u, codes, 0.8 * s1, 0.8 * s2, 0.8 * high, 0.8 * low


def test_coefficients_of_the_ideal_loop():
    found = measure.loop_coefficients(*_states())
    assert found["a1"] == pytest.approx(0.5, rel=1e-6)
    assert found["a1_dac"] == pytest.approx(0.5, rel=1e-6)
    assert found["g"] == pytest.approx(2.8e-3, rel=1e-4)
    assert found["a2"] == pytest.approx(1.0, rel=1e-6)
    assert found["upper_x1_weight"] == pytest.approx(4.0, rel=1e-6)
    assert found["lower_x2_weight"] == pytest.approx(2.0, rel=1e-6)
    assert found["upper_threshold"] == pytest.approx(0.4, rel=1e-6)
    assert found["lower_threshold"] == pytest.approx(-0.4, rel=1e-6)


def test_coefficients_tell_the_dac_gain_from_the_input_gain():
    found = measure.loop_coefficients(*_states(a1=0.5, a1_dac=0.497))
    assert found["a1"] == pytest.approx(0.5, rel=1e-6)
    assert found["a1_dac"] == pytest.approx(0.497, rel=1e-6)
    assert found["dac_ratio"] == pytest.approx(0.994, rel=1e-6)
    assert measure.loop_coefficients(*_states(a1=0.497, a1_dac=0.5))["dac_ratio"] == pytest.approx(1 / 0.994, rel=1e-6)


def test_coefficients_see_a_reversed_resonator_and_a_weak_summer():
    assert measure.loop_coefficients(*_states(resonator=-2.8e-3))["g"] == pytest.approx(-2.8e-3, rel=1e-4)
    assert measure.loop_coefficients(*_states(resonator=0.0))["g"] == pytest.approx(0.0, abs=1e-9)
    weak = measure.loop_coefficients(*_states(weights=(1.0, 2.0, 1.0)))
    assert weak["upper_x1_weight"] == pytest.approx(2.0, rel=1e-6)


def test_coefficients_separate_leakage_from_the_resonator():
    found = measure.loop_coefficients(*_states(leak=5e-4))
    assert found["leak1"] == pytest.approx(5e-4, rel=1e-3)
    assert found["leak2"] == pytest.approx(5e-4, rel=1e-3)
    assert found["g"] == pytest.approx(2.8e-3, rel=1e-3)


def test_coefficients_need_moving_states():
    u, codes, s1, s2, high, low = _states()
    with pytest.raises(MeasurementError):
        measure.loop_coefficients(u, codes, s1, np.zeros_like(s2), high, low)
    with pytest.raises(MeasurementError):
        measure.loop_coefficients(u[:40], codes[:40], s1[:40], s2[:40], high[:40], low[:40])


def test_coefficients_from_a_dc_input():
    n = 288
    x1 = x2 = 0.0
    rows = []
    for _ in range(n):
        y = 0.25 + 4 * x1 + 2 * x2
        code = float(y > 0.5) - float(y < -0.5)
        rows.append((0.25, code, x1, x2, y, y))
        x1, x2 = x1 + 0.5 * (0.25 - code) - 1e-4 * x2, x2 + x1
    u, codes, s1, s2, high, low = (0.8 * np.array(column) if k != 1 else np.array(column) for k, column in enumerate(zip(*rows)))
    found = measure.loop_coefficients(u, codes, s1, s2, high, low)
    assert set(found) == {"a1_dac", "g", "g_error", "dac_memory", "leak1", "a2", "leak2"}
    assert found["g_error"] < 1e-9
    assert found["g"] == pytest.approx(1e-4, rel=1e-3)
    assert found["a1_dac"] == pytest.approx(0.5, rel=1e-6)


def test_resonator_error_follows_the_residual():
    print("DC loop with 30 and 60 uV of white error on the x1 steps")
    errors = []
    for sigma in (30e-6, 60e-6):
        noise = np.random.default_rng(7).standard_normal(288) * sigma
        x1 = x2 = 0.0
        rows = []
        for k in range(288):
            y = 0.25 + 4 * x1 + 2 * x2
            code = float(y > 0.5) - float(y < -0.5)
            rows.append((0.2, code, 0.8 * x1, 0.8 * x2))
            x1, x2 = x1 + 0.5 * (0.25 - code) - 1e-4 * x2 + noise[k] / 0.8, x2 + x1
        u, codes, s1, s2 = (np.array(column) for column in zip(*rows))
        found = measure.loop_coefficients(u, codes, s1, s2, s1, s2)
        assert abs(found["g"] - 1e-4) < 4 * found["g_error"]
        errors.append(found["g_error"])
    assert 5e-6 < errors[0] < 1e-4
    assert errors[1] == pytest.approx(2 * errors[0], rel=0.2)
