"""The power-up bench's measures, run on a stand-in modulator of known outputs."""

import pytest

import deck_runner
from deck_runner import run_deck


def error(at_read, elsewhere, offset):
    """PWL text of offset plus an error that reads at_read from 3.0 to 3.2 us and elsewhere before."""
    times = ["0", "2.99u", "3u", "3.2u"]
    levels = [offset + elsewhere, offset + elsewhere, offset + at_read, offset + at_read]
    return "pwl(" + " ".join(f"{time} {level:.6g}" for time, level in zip(times, levels)) + ")"


def stand_in(cm1, cm2, x2_name="x2p"):
    """A modulator whose OTA outputs are sources 0.2 V apart around vcm plus a common-mode error."""
    return deck_runner.stand_in("0", "0", lambda offset: error(*cm1, offset),
                                lambda offset: error(*cm2, offset), x2_name)


def run_powerup(folder, modulator, stop="3.2u"):
    return run_deck(folder, "powerup", modulator, stop, "3.2u")


@pytest.mark.parametrize("cm1, cm2, expected", [
    ((5e-3, 40e-3), (-8e-3, 40e-3), (5, 8)),
    ((-12e-3, -40e-3), (3e-3, -40e-3), (12, 3)),
])
def test_known_outputs_read_back(tmp_path, cm1, cm2, expected):
    print(f"running the power-up measures on a stand-in, expecting {expected}", flush=True)
    code, figures, log = run_powerup(tmp_path, stand_in(cm1, cm2))
    assert code == 0, log
    assert figures["cm1_error_mv"] == pytest.approx(expected[0], abs=0.05)
    assert figures["cm2_error_mv"] == pytest.approx(expected[1], abs=0.05)


def test_short_run_fails(tmp_path):
    print("running the power-up measures on a transient that ends at 3 us", flush=True)
    code, figures, log = run_powerup(tmp_path, stand_in((0, 0), (0, 0)), stop="3u")
    assert code != 0, log
    assert "cm1_error_mv" not in figures


def test_missing_node_fails(tmp_path):
    print("running the power-up measures on a stand-in without x2p", flush=True)
    code, figures, log = run_powerup(tmp_path, stand_in((0, 0), (0, 0), x2_name="x2pos"))
    assert code != 0, log
    assert "cm2_error_mv" not in figures
