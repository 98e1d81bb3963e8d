"""Tests of the measurements that set the model's parameters."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_blocks as blocks
import sdm_measure as measure

FS = measure.FULL_SCALE
TRUE = {"a1": 0.4987, "a1dac": 0.4979, "g": 2.7e-3, "dac_memory": 6e-5, "leak1": 4e-4, "a2": 1.01, "leak2": 9e-4}


def forced_states(inputs, codes, clip=None):
    """States in volts of a loop with the TRUE coefficients, driven by forced codes."""
    x1 = x2 = previous = 0.0
    s1, s2 = [], []
    for u, v in zip(inputs, codes):
        s1.append(x1)
        s2.append(x2)
        x1, x2 = ((1 - TRUE["leak1"]) * x1 + TRUE["a1"] * u - TRUE["a1dac"] * FS * v - TRUE["g"] * x2 + 1e-4
                  + TRUE["dac_memory"] * FS * previous,
                  (1 - TRUE["leak2"]) * x2 + TRUE["a2"] * x1)
        previous = v
        if clip is not None:
            x1, x2 = float(np.clip(x1, -clip, clip)), float(np.clip(x2, -clip, clip))
    return np.array(s1), np.array(s2)


def forced_run(clip=None):
    cycles = blocks.schedule()[blocks.COMMON_MODE_CYCLES:-3]
    inputs = np.array([u * FS for u, _, _ in cycles])
    codes = np.array([v for _, v, _ in cycles], dtype=float)
    s1, s2 = forced_states(inputs, codes, clip)
    upper = 0.2 * (inputs + 3.9 * s1 + 2.05 * s2 - 0.41)
    lower = 0.2 * (inputs + 4.1 * s1 + 1.95 * s2 + 0.39)
    return inputs, codes, s1, s2, upper, lower


def test_schedule_keeps_ideal_states_in_range():
    print("forced cycles through ideal integrators")
    cycles = blocks.schedule()
    x1 = x2 = 0.0
    states = []
    for u, v, _ in cycles[:-3]:
        states.append((x1, x2))
        x1, x2 = x1 + 0.5 * (u - v), x2 + x1
    states = np.array(states)
    assert np.max(np.abs(states)) <= blocks.IN_RANGE + 1e-9
    assert np.all(np.abs([u for u, _, _ in cycles]) <= 1.0)
    assert [long for _, _, long in cycles[-3:]] == [True, True, False]
    # each hold parks x2 at its target with x1 at zero
    held = [k for k in range(1, len(cycles) - 3) if cycles[k - 1][:2] == (0.0, 0) and k > blocks.COMMON_MODE_CYCLES]
    assert held
    for target in blocks.HOLD_TARGETS:
        assert np.any(np.all(np.isclose(states, [0.0, target], atol=2e-3), axis=1))


def test_fit_recovers_known_coefficients():
    found = blocks.fit_coefficients(*forced_run())
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert found["w1hi"] == pytest.approx(3.9)
    assert found["w2lo"] == pytest.approx(1.95)
    assert found["thhi"] == pytest.approx(0.41 / FS)
    assert found["thlo"] == pytest.approx(-0.39 / FS)
    assert found["residual1"] < 1e-9


def test_fit_on_clipped_states_fails():
    print("states clipped at 0.25 V differential")
    inputs, codes, s1, s2, upper, lower = forced_run(clip=0.25)
    wander = np.cumsum(np.full(s1.size, 0.05))
    with pytest.raises(measure.MeasurementError, match="in range"):
        blocks.fit_coefficients(inputs, codes, np.clip(s1 + wander, -0.5, 0.5), np.clip(s2 + wander, -0.5, 0.5), upper, lower)


def test_fit_rejects_garbled_series():
    inputs, codes, s1, s2, upper, lower = forced_run()
    with pytest.raises(measure.MeasurementError):
        blocks.fit_coefficients(inputs, codes, s1[:-1], s2, upper, lower)
    s1 = s1.copy()
    s1[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.fit_coefficients(inputs, codes, s1, s2, upper, lower)


def test_common_mode_fit():
    target = np.full(30, 0.9)
    cm = 0.9 + 0.08 * 0.7 ** (np.arange(30) + 1)
    start, ratio, residual = blocks.common_mode_fit(cm, target)
    assert start == pytest.approx(0.98, abs=2e-4)
    assert ratio == pytest.approx(0.7, abs=1e-3)
    assert residual < 1e-4
    print("a late negative peak over a settled offset of 12 mV")
    cm = np.concatenate([np.full(8, 0.9), 0.912 - 0.05 * 0.8 ** np.arange(52)])
    start, ratio, _ = blocks.common_mode_fit(cm, np.full(60, 0.9))
    assert ratio == pytest.approx(0.8, abs=1e-3)
    assert start == pytest.approx(0.9 - 0.038 / 0.8, abs=2e-4)
    with pytest.raises(measure.MeasurementError):
        blocks.common_mode_fit(cm[:3], target[:3])


def test_unsettled_linear_and_slewing():
    # linear: 0.2 V with 0.5 V/ns and 4 ns never slews
    assert blocks.unsettled(0.2, 0.5, 4.0, 40.0) == pytest.approx(0.2 * math.exp(-10))
    assert blocks.unsettled(-0.2, 0.5, 4.0, 40.0) == pytest.approx(-0.2 * math.exp(-10))
    # slewing: 0.7 V at 0.1 V/ns with 2 ns slews 5 ns first
    assert blocks.unsettled(0.7, 0.1, 2.0, 20.0) == pytest.approx(0.2 * math.exp(-7.5))
    # still slewing at the end of the window
    assert blocks.unsettled(0.7, 0.01, 2.0, 20.0) == pytest.approx(0.5)


def synthetic_transfer(step, slew, tau, start=100e-9):
    times = np.arange(0, 600e-9, 0.1e-9)
    value = np.zeros_like(times)
    for k in range(1, times.size):
        error = step - value[k - 1]
        rate = error / (tau * 1e-9) if times[k] > start else 0.0
        rate = float(np.clip(rate, -slew * 1e9, slew * 1e9))
        value[k] = value[k - 1] + rate * (times[k] - times[k - 1])
    p2d = np.where(times > start, 1.8, 0.0)
    return times, value, p2d


def test_transfer_settling_finds_slew_and_tail():
    times, value, p2d = synthetic_transfer(0.7, 0.05, 3.0)
    step, rate, tau, start = blocks.transfer_settling(times, value, p2d, 1.8, 95e-9 + blocks.LEAD)
    print(f"step {step:.4f} V, rate {rate:.4f} V/ns, tau {tau:.3f} ns")
    assert step == pytest.approx(0.7, rel=1e-3)
    assert rate == pytest.approx(0.05, rel=0.02)
    assert tau == pytest.approx(3.0, rel=0.05)
    times, value, p2d = synthetic_transfer(-0.2, 1.0, 6.0)
    step, rate, tau, _ = blocks.transfer_settling(times, value, p2d, 1.8, 95e-9 + blocks.LEAD)
    assert step == pytest.approx(-0.2, rel=1e-3)
    assert tau == pytest.approx(6.0, rel=0.05)


def limit_rows(high, low, order=1):
    rows = []
    for offset in np.arange(0.05, 0.601, 0.025):
        wanted = 2 * offset
        # linear up to the limits, then the output stops and the gate takes the rest
        out_p = min(0.9 + offset, high)
        out_n = max(0.9 - offset, low)
        output = out_p - out_n
        gate = output / 2000 + max(0.0, wanted - output)
        row = [out_p, out_n, gate, 0.0] if order > 0 else [out_n, out_p, 0.0, gate]
        rows.append(row)
    return rows


def test_output_limits_in_both_orders():
    high, low = blocks.output_limits(limit_rows(1.25, 0.52))
    assert high == pytest.approx(1.25, abs=0.03)
    assert low == pytest.approx(0.52, abs=0.03)
    # the side that limits first sets both: the other sits as far from the common mode
    high, low = blocks.output_limits(limit_rows(1.4, 0.6, order=-1))
    assert high == pytest.approx(1.2, abs=0.03)
    assert low == pytest.approx(0.6, abs=0.03)


def test_output_limits_reject_garbled_rows():
    with pytest.raises(measure.MeasurementError):
        blocks.output_limits([[1.0, 0.8, 0.0]])
    rows = limit_rows(1.25, 0.52)
    rows[0][2] = 0.0
    with pytest.raises(measure.MeasurementError):
        blocks.output_limits(rows)


def test_parameter_file_holds_every_name(tmp_path):
    loop = {name: 0.1 for name in blocks.PARAMETERS}
    loop.update(g=2.8e-3, osr32=True)
    found = blocks.parameters(loop, {}, other_g=1e-5)
    assert found["g32"] == 2.8e-3 and found["g128"] == 1e-5
    blocks.write_parameters(tmp_path / "model.params", found, "test")
    names = [line.split()[0] for line in (tmp_path / "model.params").read_text().split("\n") if line and line[0] != "#"]
    assert names == list(blocks.PARAMETERS)


def test_reset_cycles_count_decisions_before_the_first_phase_2():
    edges = 1.0e-6 + 100e-9 * np.arange(20)
    times = np.arange(0, 3.0e-6, 0.5e-9)
    p2 = np.zeros_like(times)
    for edge in edges[8:]:
        p2[(times > edge + 3e-9) & (times < edge + 45e-9)] = 1.8
    assert blocks.reset_cycles(times, p2, 1.8, edges) == 8
    p2[(times > edges[2] + 3e-9) & (times < edges[2] + 45e-9)] = 1.8
    assert blocks.reset_cycles(times, p2, 1.8, edges) == 2
    with pytest.raises(measure.MeasurementError):
        blocks.reset_cycles(times, np.zeros_like(times), 1.8, edges)


def phase_2_after(release, edges, times):
    """p2 high in every phase 2 from the decision at index release on."""
    p2 = np.zeros_like(times)
    for edge in edges[release:]:
        p2[(times > edge + 3e-9) & (times < edge + 45e-9)] = 1.8
    return p2


def test_schedule_waits_for_the_reset():
    print("forced cycles after a reset of 8 and of 10 decisions")
    designed, late = blocks.schedule(), blocks.schedule(10)
    assert len(late) == len(designed) + 2
    assert late[:14] == [(0.0, 0, False)] * 14
    assert late[14:] == designed[12:]
    assert designed[12] != (0.0, 0, False)
    with pytest.raises(ValueError):
        blocks.schedule(-1)


def test_forced_start_follows_the_measured_release():
    print("forced start from a synthetic p2, planned and measured release in both orders")
    times = np.arange(0, 4.0e-6, 0.5e-9)
    edges, _ = blocks.timing(blocks.schedule(10))
    assert blocks.forced_start(times, phase_2_after(8, edges, times), 1.8, edges, 8) == (8, 12)
    assert blocks.forced_start(times, phase_2_after(10, edges, times), 1.8, edges, 10) == (10, 14)
    assert blocks.forced_start(times, phase_2_after(10, edges, times), 1.8, edges, 8) == (10, 14)
    assert blocks.forced_start(times, phase_2_after(6, edges, times), 1.8, edges, 8) == (6, 12)
    with pytest.raises(measure.MeasurementError):
        blocks.forced_start(times, phase_2_after(12, edges, times), 1.8, edges, 8)
    with pytest.raises(measure.MeasurementError):
        blocks.forced_start(times, np.zeros_like(times), 1.8, edges, 8)


def synthetic_run(reset):
    """Waveform columns of a forced-code run with the TRUE loop, released after reset decisions.

    Each transfer starts at p2d, 5 ns after the decision edge, and settles exponentially with a
    3 ns time constant. Phase 2 ends 48 ns after the edge, or after the long phase.
    """
    cycles = blocks.schedule(reset)
    edges, stop = blocks.timing(cycles)
    times = np.arange(0, stop, 0.25e-9)
    inputs = np.array([u * FS for u, _, _ in cycles])
    codes = np.array([v for _, v, _ in cycles], dtype=float)
    columns = {name: np.zeros_like(times) for name in ("clock", "p2d", "p2", "input", "x1", "x2", "upper", "lower")}
    columns["vcm"] = np.full_like(times, 0.9)
    columns["cm1"] = np.full_like(times, 0.9)
    columns["cm2"] = np.full_like(times, 0.9)
    x1 = x2 = 0.0
    for k, edge in enumerate(edges):
        end = edge + (blocks.LONG_PHASE if cycles[k][2] else 48e-9)
        cycle = (times > edge - 52e-9) & (times <= end + 2e-9)
        columns["input"][cycle] = inputs[k]
        columns["cm1"][cycle] = 0.9 + 0.01 * 0.7 ** k
        columns["cm2"][cycle] = 0.9 - 0.008 * 0.8 ** k
        new1, new2 = x1, x2
        if k >= reset:
            columns["p2"][(times > edge + 3e-9) & (times < end)] = 1.8
            columns["p2d"][(times > edge + 5e-9) & (times < end - 1e-9)] = 1.8
            new1 = ((1 - TRUE["leak1"]) * x1 + TRUE["a1"] * inputs[k] - TRUE["a1dac"] * FS * codes[k]
                    - TRUE["g"] * x2 + 1e-4)
            new2 = (1 - TRUE["leak2"]) * x2 + TRUE["a2"] * x1
        settle = np.exp(-np.clip(times[cycle] - edge - 5e-9, 0, None) / 3e-9)
        columns["x1"][cycle] = new1 + (x1 - new1) * settle
        columns["x2"][cycle] = new2 + (x2 - new2) * settle
        x1, x2 = new1, new2
    columns["upper"] = 0.2 * (columns["input"] + 4 * columns["x1"] + 2 * columns["x2"] - 0.4)
    columns["lower"] = 0.2 * (columns["input"] + 4 * columns["x1"] + 2 * columns["x2"] + 0.4)
    return cycles, times, columns


def test_loop_figures_follow_the_release():
    for reset in (8, 10):
        print(f"figures of a synthetic forced-code run released after {reset} decisions")
        cycles, times, columns = synthetic_run(reset)
        found = blocks.loop_figures(cycles, times, columns, 1.8, reset)
        assert found["reset_cycles"] == reset
        assert found["transfer_ns"] == pytest.approx(43.0, abs=0.5)
        for name in ("a1", "a1dac", "a2"):
            assert found[name] == pytest.approx(TRUE[name], rel=2e-3)
        assert found["g"] == pytest.approx(TRUE["g"], rel=0.05)
    # released two cycles after the planned count, then after the forced codes began
    assert blocks.loop_figures(cycles, times, columns, 1.8, 8)["reset_cycles"] == 10
    with pytest.raises(measure.MeasurementError):
        blocks.loop_figures(cycles, times, columns, 1.8, 6)
