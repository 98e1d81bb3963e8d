"""The wake bench's measures, run on a stand-in modulator of known outputs."""

import pytest

import deck_runner
from deck_runner import run_deck


# Hold the outputs high while converting and on the edge where pd rises, both outside the windows.
BUSY = [(2.0e-6, 3.0e-6, 1.8), (4.0e-6, 4.005e-6, 1.8), (14.5e-6, 15e-6, 1.8)]


def pulses(bumps):
    """PWL text of flat pulses (start, stop, level) with 1 ns edges on a zero line."""
    points = [(0.0, 0.0)]
    for start, stop, level in sorted(bumps):
        points += [(start, 0.0), (start + 1e-9, level), (stop, level), (stop + 1e-9, 0.0)]
    return "pwl(" + " ".join(f"{time:.7g} {level:.4g}" for time, level in points) + ")"


def steps(first, second, offset):
    """PWL text of offset plus an error that reads first at 2.949 us and second at 15.949 us."""
    levels = [offset, offset + first, offset + first, offset, offset + second, offset + second]
    times = ["0", "2.5u", "3u", "3.5u", "15.5u", "16.1u"]
    return "pwl(" + " ".join(f"{time} {level:.6g}" for time, level in zip(times, levels)) + ")"


def stand_in(up, dn, cm1, cm2, x2_name="x2p"):
    """A modulator whose outputs and OTA outputs are sources, 0.2 V apart around vcm plus cm error."""
    return deck_runner.stand_in(pulses(up), pulses(dn), lambda offset: steps(*cm1, offset),
                                lambda offset: steps(*cm2, offset), x2_name)


def run_wake(folder, modulator, stop="16.1u"):
    return run_deck(folder, "wake", modulator, stop, "16.1u")


@pytest.mark.parametrize("up, dn, cm1, cm2, expected", [
    ([(0.5e-6, 0.6e-6, 0.3)], [(6e-6, 6.1e-6, 0.1)], (5e-3, -8e-3), (3e-3, 12e-3), (0.3, 8, 12)),
    ([(0.5e-6, 0.6e-6, 0.1)], [(6e-6, 6.1e-6, 0.3)], (-8e-3, 5e-3), (12e-3, 3e-3), (0.3, 8, 12)),
    ([(9e-6, 9.1e-6, 0.1)], [(0.2e-6, 0.3e-6, -0.25)], (2e-3, 1e-3), (-1e-3, -4e-3), (0.25, 2, 4)),
])
def test_known_outputs_read_back(tmp_path, up, dn, cm1, cm2, expected):
    print(f"running the wake measures on a stand-in, expecting {expected}", flush=True)
    code, figures, log = run_wake(tmp_path, stand_in(up + BUSY, dn + BUSY[1:2], cm1, cm2))
    assert code == 0, log
    assert figures["pd_output_max_v"] == pytest.approx(expected[0], abs=1e-3)
    assert figures["cm1_error_mv"] == pytest.approx(expected[1], abs=0.05)
    assert figures["cm2_error_mv"] == pytest.approx(expected[2], abs=0.05)


def test_short_run_fails(tmp_path):
    print("running the wake measures on a transient that ends at 10 us", flush=True)
    code, figures, log = run_wake(tmp_path, stand_in(BUSY, [], (0, 0), (0, 0)), stop="10u")
    assert code != 0, log
    assert "pd_output_max_v" not in figures


def test_missing_node_fails(tmp_path):
    print("running the wake measures on a stand-in without x2p", flush=True)
    code, figures, log = run_wake(tmp_path, stand_in(BUSY, [], (0, 0), (0, 0), x2_name="x2pos"))
    assert code != 0, log
    assert "cm2_error_mv" not in figures and "pd_output_max_v" not in figures
