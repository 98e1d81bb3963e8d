"""Block runs that set the real-number model's parameters at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import noise
import sdm_measure as measure

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FULL_SCALE = measure.FULL_SCALE
BOLTZMANN = 1.380649e-23
PERIOD = 100e-9
FIRST_DECISION = 1.0e-6
LEAD = 3e-9
LONG_PHASE = 450e-9
RESET_CYCLES = 8
CYCLES_AFTER_RESET = 4
COMMON_MODE_CYCLES = RESET_CYCLES + CYCLES_AFTER_RESET
STEP_INPUTS = (0.25, -0.4, 0.1, 0.45, -0.15, -0.5)
STEP_CYCLES = 3
HOLD_TARGETS = (0.35, -0.35)
HOLD_CYCLES = 8
IN_RANGE = 0.45
MINIMUM_FIT_CYCLES = 16
SMALL_STEP = 0.2
LARGE_STEP = 0.7


class BlockRunError(RuntimeError):
    """Raised when a block simulation fails or leaves no usable result."""


# Forced codes

def ideal_loop(inputs, x1=0.0, x2=0.0):
    """Codes and states (before each cycle's update) of the ideal loop, in full-scale units."""
    codes, states = [], []
    for u in inputs:
        states.append((x1, x2))
        y = u + 4 * x1 + 2 * x2
        v = 1 if y > 0.5 else (-1 if y < -0.5 else 0)
        codes.append(v)
        x1, x2 = x1 + 0.5 * (u - v), x2 + x1
    return codes, states, (x1, x2)


def transfer(step):
    """Input and code (full-scale units) that move x1 by step with a1 = 1/2."""
    if abs(2 * step) <= 0.75:
        return 2 * step, 0
    code = -1 if step > 0 else 1
    return 2 * step + code, code


def hold_segments(x1, x2):
    """Cycles that park x2 at each hold target with x1 near zero and then hold u = 0 and code 0.

    While held, x1 moves only by the resonator, the leak and the offset, which separates them.
    Returns the cycles and the ideal states after them.
    """
    cycles = []
    for target in HOLD_TARGETS:
        while abs(target - x2 - x1) > 1e-3:
            push = float(np.clip(target - x2 - x1, -0.4, 0.4))
            for step in (push - x1, -push):
                u, v = transfer(step)
                cycles.append((u, v, False))
                x1, x2 = x1 + step, x2 + x1
        cycles += [(0.0, 0, False)] * HOLD_CYCLES
        x2 += HOLD_CYCLES * x1
    return cycles, (x1, x2)


def forced_cycles():
    """Forced cycles after the common-mode wait: the stepped input with the ideal loop's codes,
    then the hold segments."""
    inputs = [level for level in STEP_INPUTS for _ in range(STEP_CYCLES)]
    codes, _, state = ideal_loop(inputs)
    holds, state = hold_segments(*state)
    return [(u, v, False) for u, v in zip(inputs, codes)] + holds, state


def schedule(reset=RESET_CYCLES):
    """Per-cycle input (full-scale units), code and phase-2 length of the forced-code run.

    The run starts with zero input and code 0 while the loop is held in reset (reset decisions
    after the release) and for four cycles after it while the common mode settles, follows the
    ideal loop through a stepped input, parks x2 at two levels of opposite sign, and ends with two
    long transfers: a small step away from zero and a large step back across it.
    """
    if reset < 0:
        raise ValueError(f"a reset of {reset} decisions is not possible")
    forced, (x1, _) = forced_cycles()
    cycles = [(0.0, 0, False)] * (reset + CYCLES_AFTER_RESET) + forced

    # transfers step x1 by a1 (u - v) with a1 = 1/2
    direction = 1.0 if x1 >= 0 else -1.0
    cycles.append((direction * 2 * SMALL_STEP / FULL_SCALE, 0, True))
    cycles.append((-direction * (2 * LARGE_STEP - FULL_SCALE) / FULL_SCALE, direction, True))
    cycles.append((0.0, 0, False))
    return cycles


def timing(cycles):
    """Falling clock edges of every cycle and the end of the run."""
    edges, edge = [], FIRST_DECISION
    for _, _, long_phase in cycles:
        edges.append(edge)
        edge += PERIOD + (LONG_PHASE - PERIOD / 2 if long_phase else 0.0)
    return np.array(edges), edge + PERIOD / 2


def pwl(points):
    return " ".join(f"{time:.4e} {value:.6g}" for time, value in points)


def sources(cycles, supply, osr32):
    """Clock, input and code sources of the forced-code run, with the .tran line."""
    edges, stop = timing(cycles)

    # clock: regular 10 MHz before the first decision, then around each decision edge
    clock = [(0.0, 0.0)]
    rise = 50e-9
    while rise + PERIOD / 2 < FIRST_DECISION:
        clock += [(rise, 0.0), (rise + 1e-9, supply), (rise + 50e-9, supply), (rise + 51e-9, 0.0)]
        rise += PERIOD
    for edge, (_, _, long_phase) in zip(edges, cycles):
        rise = edge - 50e-9
        clock += [(rise, 0.0), (rise + 1e-9, supply), (edge, supply), (edge + 1e-9, 0.0)]

    # input and codes change 2 ns into each phase 1
    positive, negative, upper, lower = [(0.0, 0.9)], [(0.0, 0.9)], [(0.0, 0.0)], [(0.0, supply)]
    for edge, (u, v, _) in zip(edges, cycles):
        start = edge - 48e-9
        volts = u * FULL_SCALE
        positive += [(start, positive[-1][1]), (start + 1e-9, 0.9 + volts / 2)]
        negative += [(start, negative[-1][1]), (start + 1e-9, 0.9 - volts / 2)]
        upper += [(start, upper[-1][1]), (start + 1e-9, supply if v > 0 else 0.0)]
        lower += [(start, lower[-1][1]), (start + 1e-9, 0.0 if v < 0 else supply)]
    lines = [
        f"vclk clk0 0 pwl({pwl(clock)})",
        f"vinp inp0 0 pwl({pwl(positive)})",
        f"vinn inn0 0 pwl({pwl(negative)})",
        f"vqhi qhi0 0 pwl({pwl(upper)})",
        f"vqlo qlo0 0 pwl({pwl(lower)})",
        f"vosr osr32 0 {supply if osr32 else 0.0}",
        f".tran 2n {stop:.4e} 0 2n",
    ]
    return "\n".join("\n+ ".join(wrap(line)) for line in lines) + "\n"


def wrap(line, width=100):
    parts, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            parts.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    parts.append(current)
    return parts


# Simulation

def simulate(folder, name, text):
    """Run one ngspice deck in folder; an error or an aborted run raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running ngspice on {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise BlockRunError(f"ngspice failed on {deck.name}, see {folder / (name + '.log')}")
    return log


def bench_cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n.options num_threads=1\n"


def body(path):
    """A bench deck without its title line and its includes of the project's cells."""
    lines = Path(path).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if not line.startswith(".include cells/"))


def done_buffer(netlist):
    """The kit buffer that stands in for the comparators' done flags, unless the netlist has it."""
    buffer = "sky130_fd_sc_hd__buf_2"
    return "" if re.search(rf"(?im)^\.subckt\s+{buffer}\b", Path(netlist).read_text()) else subcircuits(STANDARD_CELLS, buffer) + "\n"


def release_run(folder, header, netlist, supply):
    """Decisions that the phase generator alone holds in reset with the forced-code run's clock."""
    cycles = [(0.0, 0, False)] * (RESET_CYCLES + CYCLES_AFTER_RESET + 4)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_sources.spice").write_text(sources(cycles, supply, False))
    simulate(folder, "release", preamble("Release of the forced-code run", header, netlist) + done_buffer(netlist)
             + body(ROOT / "benches" / "loop_release.sp"))
    times, columns = measure.read_columns(folder / "release.txt", 1)
    edges, _ = timing(cycles)
    return reset_cycles(times, columns[0], supply, edges)


def loop_run(folder, header, netlist, supply, osr32):
    """Forced-code run of both integrators and the summer; returns the schedule, the waveform
    columns and the reset decisions that the schedule waits for."""
    # Wait for the later of the designed window and the release that the phase generator alone
    # gives at this corner, because its counter can release a toggle period early or late.
    released = release_run(folder / "release", header, netlist, supply)
    reset = max(released, RESET_CYCLES)
    print(f"the phase generator alone releases the loop after {released} decisions; "
          f"the forced codes wait for {reset}", flush=True)
    cycles = schedule(reset)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_sources.spice").write_text(sources(cycles, supply, osr32))
    simulate(folder, "loop", preamble("Forced-code run", header, netlist) + done_buffer(netlist) + body(ROOT / "benches" / "loop.sp"))
    times, columns = measure.read_columns(folder / "loop.txt", 11)
    names = ("clock", "p2d", "p2", "input", "x1", "x2", "cm1", "cm2", "upper", "lower", "vcm")
    return cycles, times, dict(zip(names, columns)), reset


def subcircuits(path, names):
    """The text of the named subcircuits of a netlist file."""
    text, found = Path(path).read_text(), []
    if isinstance(names, str):
        names = [names]
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BlockRunError(f"{path} has no subcircuit {name}")
        found.append(match.group(0))
    return "\n".join(found)


def sampling_capacitor(netlist):
    """One side of Cs1 from the first integrator in the cell netlist, as subcircuit sampling."""
    text = subcircuits(netlist, ["sdm_integ1"])
    units = [line.split(None, 3) for line in text.split("\n")
             if line[:1] in "xX" and "cap_mim" in line and line.split()[1:3] == ["topp", "botp"]]
    if not units:
        raise BlockRunError("no sampling capacitor between topp and botp in sdm_integ1")
    lines = [f"xunit{k} top bot {rest}" for k, (_, _, _, rest) in enumerate(units)]
    return ".subckt sampling top bot\n" + "\n".join(lines) + "\n.ends\n"


def network_run(folder, header, netlist):
    """Noise, output limits and Cs1; returns the limit sweeps, Cs1 and the noise vectors."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = ROOT / "cells"
    networks = body(ROOT / "benches" / "networks.spice")
    text = (preamble("Noise and limits for the model", header, netlist)
            + subcircuits(cells / "sdm_integ1.spice", ["sdm_ota1", "sdm_cmfb1"]) + "\n"
            + subcircuits(cells / "sdm_integ2.spice", ["sdm_ota2", "sdm_cmfb2"]) + "\n" + networks + "\n"
            + sampling_capacitor(netlist) + body(ROOT / "benches" / "model_network.sp"))
    log = simulate(folder, "network", text)
    match = re.search(r"(?m)^sampling_farad = (\S+)\s*$", log)
    if not match:
        raise BlockRunError("the network run printed no sampling capacitor")
    limits = {}
    for ota in (1, 2):
        rows = [line.split()[2:] for line in log.split("\n") if line.startswith(f"limit{ota} ")]
        try:
            limits[ota] = np.array(rows, dtype=float)
        except ValueError:
            raise BlockRunError(f"the limit sweep of OTA {ota} is garbled") from None
        if limits[ota].shape != (16, 4):
            raise BlockRunError(f"the limit sweep of OTA {ota} has {len(rows)} rows, not 16")
    return limits, float(match.group(1)), measure.read_raw(folder / "noise.raw")


def output_limits(rows, drop=10.0):
    """Both outputs at the largest swing for which the OTA keeps a tenth of its gain.

    rows hold outp, outn, gatep and gaten of networks driven with rising differential offsets;
    the gain of each is the differential output over the differential gate voltage.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 3 or not np.all(np.isfinite(rows)):
        raise measure.MeasurementError("the limit sweep is malformed")
    output = rows[:, 0] - rows[:, 1]
    gate = rows[:, 2] - rows[:, 3]
    gain = np.abs(output / np.where(gate == 0, np.nan, gate))
    if not np.isfinite(gain[0]) or gain[0] < 10:
        raise measure.MeasurementError("the OTA has no gain at the smallest offset")
    keep = np.flatnonzero(gain >= gain[0] / drop)
    last = keep[-1] if keep.size == gain.size else np.flatnonzero(gain < gain[0] / drop)[0] - 1
    high = max(rows[last, 0], rows[last, 1])
    low = min(rows[last, 0], rows[last, 1])
    return float(high), float(low)


# Figures from the runs

def cycle_values(times, columns, edges):
    """States just before each decision edge and the input at the edge."""
    instants = edges - LEAD
    if instants[0] < times[0] or edges[-1] > times[-1]:
        raise measure.MeasurementError("the waveform does not cover every decision")
    found = {name: np.interp(instants, times, columns[name]) for name in ("x1", "x2", "cm1", "cm2", "upper", "lower", "vcm")}
    found["input"] = np.interp(edges, times, columns["input"])
    return found


def fit_coefficients(inputs, codes, x1, x2, upper, lower, previous_code=0):
    """Loop coefficients from a forced-code run, fitted on the cycles whose states stay in range.

    inputs, x1, x2, upper and lower are differential volts before each decision, codes are the
    forced decisions, and previous_code is the code of the cycle before the first. Only steps that
    start and end with both states inside +-0.45 FS enter the fits, and fewer than 16 such steps raise.
    """
    arrays = [measure._array(values, label, 2) for values, label in
              ((inputs, "inputs"), (codes, "codes"), (x1, "x1"), (x2, "x2"), (upper, "upper"), (lower, "lower"))]
    if len({values.size for values in arrays}) != 1:
        raise measure.MeasurementError("the per-cycle series differ in length")
    u, v, s1, s2, high, low = arrays
    inside = (np.abs(s1) <= IN_RANGE * FULL_SCALE) & (np.abs(s2) <= IN_RANGE * FULL_SCALE)
    steps = np.flatnonzero(inside[:-1] & inside[1:])
    if steps.size < MINIMUM_FIT_CYCLES:
        raise measure.MeasurementError(f"only {steps.size} steps stay in range, {MINIMUM_FIT_CYCLES} needed")

    # the previous DAC level, which a share of Cs1 still holds, apart from the resonator
    previous = FULL_SCALE * np.concatenate(([previous_code], v[:-1]))
    regressors1 = [u[steps], FULL_SCALE * v[steps], s2[steps], s1[steps], previous[steps]]
    target1 = s1[steps + 1] - s1[steps]
    gain_u, gain_v, gain_x2, loss1, memory, offset1 = measure._fit(target1, regressors1, "first integrator")
    regressors2 = [s1[steps], s2[steps]]
    target2 = s2[steps + 1] - s2[steps]
    gain_x1, loss2, offset2 = measure._fit(target2, regressors2, "second integrator")
    residual1 = target1 - np.column_stack(regressors1 + [np.ones(steps.size)]) @ [gain_u, gain_v, gain_x2, loss1, memory,
                                                                                  offset1]
    residual2 = target2 - np.column_stack(regressors2 + [np.ones(steps.size)]) @ [gain_x1, loss2, offset2]
    found = {"a1": gain_u, "a1dac": -gain_v, "g": -gain_x2, "dac_memory": memory, "leak1": -loss1, "a2": gain_x1,
             "leak2": -loss2,
             "offset1": offset1 / FULL_SCALE, "offset2": offset2 / FULL_SCALE,
             "residual1": float(np.sqrt(np.mean(residual1 ** 2))), "residual2": float(np.sqrt(np.mean(residual2 ** 2))),
             "fit_cycles": int(steps.size)}

    cycles = np.flatnonzero(inside)
    for label, values in (("hi", high), ("lo", low)):
        weight_u, weight_x1, weight_x2, offset = measure._fit(values[cycles], [u[cycles], s1[cycles], s2[cycles]], f"{label} summer")
        if weight_u <= 0:
            raise measure.MeasurementError(f"the {label} summer does not follow the input")
        found[f"w1{label}"] = weight_x1 / weight_u
        found[f"w2{label}"] = weight_x2 / weight_u
        found[f"th{label}"] = -offset / weight_u / FULL_SCALE
    return found


def common_mode_fit(common_mode, target):
    """Start value and per-cycle ratio of an output common mode after the release of power-down.

    The common mode leaves the target at the release, peaks, and decays towards a settled level
    (the median of the last quarter), which the OTA's own common-mode offset sets. The ratio is
    fitted to the decay from the peak on, relative to that level, and the start is placed so that
    the first cycle of the model holds the peak error against the target. Returns the start, the
    ratio and the rms residual of the fitted decay.
    """
    common_mode = measure._array(common_mode, "common mode", 8)
    target = measure._array(target, "target", 8)
    if common_mode.size != target.size:
        raise measure.MeasurementError("common mode and target differ in length")
    error = common_mode - target
    peak = int(np.argmax(np.abs(error[:common_mode.size // 2])))
    settled = float(np.median(common_mode[-(common_mode.size // 4):]))
    decay = common_mode[peak:] - settled
    if decay.size < 4 or decay[0] == 0:
        raise measure.MeasurementError("the common mode has no decay to fit")
    steps = np.arange(decay.size)
    best = None
    for ratio in np.linspace(0.0, 0.995, 996):
        residual = float(np.sqrt(np.mean((decay - decay[0] * ratio ** steps) ** 2)))
        if best is None or residual < best[1]:
            best = (float(ratio), residual)
    ratio, residual = best
    start = float(np.mean(target)) + error[peak] / max(ratio, 1e-3)
    return start, ratio, residual


def transfer_settling(times, state, p2d, supply, edge):
    """Step, slew rate and tail of one long transfer that starts after the decision edge.

    Returns the step (V), the largest rate (V/ns, over 1 ns), the time constant of the tail (ns,
    from the last exits of 5% and 0.5% of the step) and the start time.
    """
    high = p2d > supply / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    rises = rises[times[rises] > edge]
    if rises.size == 0:
        raise measure.MeasurementError("no transfer starts after the edge")
    start = float(times[rises[0]])
    final = float(np.interp(edge + LONG_PHASE - 10e-9, times, state))
    before = float(np.interp(edge - LEAD, times, state))
    step = final - before
    grid = np.arange(start, start + 60e-9, 0.25e-9)
    values = np.interp(grid, times, state)
    rate = float(np.max(np.abs(values[4:] - values[:-4])))
    error = np.abs(np.interp(np.arange(start, edge + LONG_PHASE - 10e-9, 0.25e-9), times, state) - final)
    tail = np.arange(start, edge + LONG_PHASE - 10e-9, 0.25e-9)
    exits = []
    for share in (0.05, 0.005):
        outside = np.flatnonzero(error > share * abs(step))
        if outside.size == 0:
            raise measure.MeasurementError("the transfer never leaves the band")
        exits.append(tail[outside[-1]])
    tau = (exits[1] - exits[0]) / math.log(10) * 1e9
    if not tau > 0:
        raise measure.MeasurementError("the transfer tail does not decay")
    return step, rate, tau, start


def unsettled(step, slew, tau, window):
    """What a transfer leaves of a step (V): slewing, then a linear tail of time constant tau (ns)."""
    size = abs(step)
    if size <= slew * tau:
        left = size * math.exp(-window / tau)
    else:
        slewing = (size - slew * tau) / slew
        left = slew * tau * math.exp(-(window - slewing) / tau) if slewing < window else size - slew * window
    return math.copysign(left, step)


def reset_cycles(times, p2, supply, edges):
    """Decisions after the release with no phase 2 after them, while the loop is held in reset."""
    high = measure._array(p2, "p2", 2) > supply / 2
    rises = times[np.flatnonzero(~high[:-1] & high[1:])]
    rises = rises[rises > edges[0] - PERIOD]
    if rises.size == 0:
        raise measure.MeasurementError("phase 2 never starts after the release")
    # the decision just before the first phase 2 is the first one that the loop takes
    return int(np.sum(edges < rises[0])) - 1


def transfer_window(times, p2d, p2, supply, edges):
    """Median time from the rise of p2d to the fall of p2 over the given decision edges (ns)."""
    windows = []
    for edge in edges:
        after = times > edge
        high_d = (p2d > supply / 2) & after
        start = np.flatnonzero(high_d)
        if start.size == 0:
            continue
        begin = times[start[0]]
        high = p2 > supply / 2
        falls = np.flatnonzero(high[:-1] & ~high[1:])
        falls = falls[times[falls] > begin]
        if falls.size:
            windows.append(times[falls[0]] - begin)
    if len(windows) < 3:
        raise measure.MeasurementError("too few transfers to time the window")
    return float(np.median(windows) * 1e9)


def forced_start(times, p2, supply, edges, planned):
    """Release read from the run's own p2 and the first cycle that the fit takes.

    The schedule forces codes from planned + CYCLES_AFTER_RESET on. The kit-cell counter of the
    phase generator can release the loop a toggle period earlier or later than the short run of
    the generator alone (its latches race at an edge), so the fit starts CYCLES_AFTER_RESET
    after the later of the two. A loop still held in reset when the forced codes begin raises.
    """
    measured = reset_cycles(times, p2, supply, edges)
    if measured >= planned + CYCLES_AFTER_RESET:
        raise measure.MeasurementError(f"the loop left reset after {measured} decisions, after the forced codes "
                                       f"had begun at {planned + CYCLES_AFTER_RESET}")
    return measured, max(measured, planned) + CYCLES_AFTER_RESET


def loop_figures(cycles, times, columns, supply, reset=RESET_CYCLES):
    """Every model parameter that the forced-code run sets; reset is the number of decisions
    that its schedule waited for."""
    edges, _ = timing(cycles)
    released, first_forced = forced_start(times, columns["p2"], supply, edges, reset)
    values = cycle_values(times, columns, edges)
    codes = np.array([v for _, v, _ in cycles], dtype=float)
    forced = slice(first_forced, len(cycles) - 2)
    found = fit_coefficients(values["input"][forced], codes[forced], values["x1"][forced], values["x2"][forced],
                             values["upper"][forced], values["lower"][forced], codes[forced.start - 1])

    settled = slice(0, len(cycles) - 3)
    for side in ("1", "2"):
        start, ratio, residual = common_mode_fit(values[f"cm{side}"][settled], values["vcm"][settled])
        found[f"cm{side}_start"], found[f"cm{side}_ratio"], found[f"cm{side}_residual"] = start, ratio, residual
        found[f"cm{side}_settled"] = float(np.median(values[f"cm{side}"][settled][-10:]) - np.median(values["vcm"][settled][-10:]))
    found["vcm"] = float(np.mean(values["vcm"][settled]))

    found["reset_cycles"] = released
    window = transfer_window(times, columns["p2d"], columns["p2"], supply, edges[released:first_forced])
    small_edge, large_edge = edges[-3], edges[-2]
    transfers = {
        "small": (transfer_settling(times, columns["x1"], columns["p2d"], supply, small_edge), small_edge, "x1"),
        "large": (transfer_settling(times, columns["x1"], columns["p2d"], supply, large_edge), large_edge, "x1"),
        "second": (transfer_settling(times, columns["x2"], columns["p2d"], supply, large_edge), large_edge, "x2"),
    }
    for label, ((step, rate, tail, start), edge, state) in transfers.items():
        final = np.interp(edge + LONG_PHASE - 10e-9, times, columns[state])
        found[f"{label}_step"] = step
        found[f"{label}_rate"] = rate
        found[f"{label}_tail_ns"] = tail
        found[f"{label}_left"] = float(np.interp(start + window * 1e-9, times, columns[state]) - final)
    # the residue at the end of the window is mostly the slow drift of the long phase, so the
    # time constant comes from the tail between 5% and 0.5% of the step
    found.update(transfer_ns=window,
                 slew1=max(found["small_rate"], found["large_rate"]),
                 tau1=found["small_tail_ns"],
                 slew2=found["second_rate"],
                 tau2=found["second_tail_ns"])
    return found


def network_figures(limits, sampling, vectors, temperature):
    """Output limits, the sampling capacitor and the input-referred noise of one cycle in each mode."""
    found = {"sampling_farad": sampling}
    for ota in (1, 2):
        found[f"swing{ota}_high"], found[f"swing{ota}_low"] = output_limits(limits[ota])
    if not 0.1e-12 < found["sampling_farad"] < 100e-12:
        raise measure.MeasurementError(f"sampling capacitor of {found['sampling_farad']:.3g} F is not plausible")
    density = noise.own_density(vectors)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) / found["sampling_farad"]
    for osr in (128, 32):
        ota = noise.in_band(vectors["frequency"], density, osr)
        found[f"ota{osr}_v2"] = ota
        found[f"thermal{osr}_v2"] = thermal / osr
        # white noise of one cycle with the same in-band power
        found[f"noise{osr}"] = math.sqrt(thermal + osr * ota) / FULL_SCALE
    return found


# Parameter file

PARAMETERS = ("full_scale", "a1", "a1dac", "g32", "g128", "leak1", "leak2", "a2", "w1hi", "w2hi", "thhi",
              "w1lo", "w2lo", "thlo", "slew1", "tau1", "slew2", "tau2", "transfer_ns", "vcm", "cm1_start",
              "cm1_ratio", "cm2_start", "cm2_ratio", "swing1_high", "swing1_low", "swing2_high", "swing2_low",
              "noise128", "noise32", "seed", "reset_cycles")


def parameters(loop, network, other_g=None, seed=1):
    """Model parameters of one mode's forced-code run and the network run.

    loop is the figures of one forced-code run, with its mode in loop["osr32"]; other_g is the
    resonator gain of the other mode's run, or None when that mode was not run.
    """
    mode_g, other = ("g32", "g128") if loop["osr32"] else ("g128", "g32")
    found = {"full_scale": FULL_SCALE, mode_g: loop["g"], other: other_g if other_g is not None else 0.0, "seed": seed}
    for name in PARAMETERS:
        if name not in found:
            source = loop if name in loop else network
            found[name] = source[name]
    # the slew rate and the time constant enter in V/ns and ns
    return found


def write_parameters(path, found, note):
    lines = [f"# {line}" for line in note.split("\n")]
    for name in PARAMETERS:
        value = found[name]
        lines.append(f"{name} {int(value)}" if name in ("seed", "reset_cycles") else f"{name} {value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


def block_runs(folder, header, netlist, supply, temperature, modes=(False, True)):
    """Run the forced-code runs of the given modes and the network run side by side."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=len(modes) + 1) as pool:
        for osr32 in modes:
            name = "loop32" if osr32 else "loop128"
            jobs[name] = pool.submit(loop_run, folder / name, header, netlist, supply, osr32)
        jobs["network"] = pool.submit(network_run, folder / "network", header, netlist)
        results = {name: job.result() for name, job in jobs.items()}
    loops = {}
    for osr32 in modes:
        name = "loop32" if osr32 else "loop128"
        cycles, times, columns, reset = results[name]
        loops[osr32] = loop_figures(cycles, times, columns, supply, reset)
        loops[osr32]["osr32"] = osr32
    network = network_figures(*results["network"], temperature)
    return loops, network


def report(loops, network, prefix=""):
    """Print the figures of the block runs."""
    for osr32, loop in loops.items():
        mode = "osr32" if osr32 else "osr128"
        for name in ("a1", "a1dac", "g", "dac_memory", "leak1", "leak2", "a2", "w1hi", "w2hi", "thhi", "w1lo", "w2lo",
                     "thlo", "offset1", "offset2", "cm1_start", "cm1_ratio", "cm2_start", "cm2_ratio", "transfer_ns",
                     "slew1", "tau1", "slew2", "tau2"):
            print(f"{prefix}{mode}_{name} = {loop[name]:.6g}")
        print(f"{prefix}{mode}_fit_cycles = {loop['fit_cycles']}")
        print(f"{prefix}{mode}_reset_cycles = {loop['reset_cycles']}")
        print(f"{prefix}{mode}_fit_residual_mv = {1e3 * max(loop['residual1'], loop['residual2']):.4f}")
        print(f"{prefix}{mode}_cm_residual_mv = {1e3 * max(loop['cm1_residual'], loop['cm2_residual']):.3f}")
        print(f"{prefix}{mode}_cm1_settled_mv = {1e3 * loop['cm1_settled']:.3f}")
        print(f"{prefix}{mode}_cm2_settled_mv = {1e3 * loop['cm2_settled']:.3f}")
        for label in ("small", "large", "second"):
            model = unsettled(loop[f"{label}_step"], loop["slew1" if label != "second" else "slew2"],
                              loop["tau1" if label != "second" else "tau2"], loop["transfer_ns"])
            print(f"{prefix}{mode}_{label}_step_v = {loop[f'{label}_step']:.4f}")
            print(f"{prefix}{mode}_{label}_left_uv = {1e6 * loop[f'{label}_left']:.3f}")
            print(f"{prefix}{mode}_{label}_model_left_uv = {1e6 * model:.3f}")
    for name in ("swing1_high", "swing1_low", "swing2_high", "swing2_low"):
        print(f"{prefix}{name}_v = {network[name]:.4f}")
    print(f"{prefix}sampling_pf = {1e12 * network['sampling_farad']:.4f}")
    for osr in (128, 32):
        print(f"{prefix}noise{osr}_fs = {network[f'noise{osr}']:.4e}")
