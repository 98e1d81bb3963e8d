"""The power-up bench's measures, run on a stand-in modulator of known outputs."""

import re

import pytest

import deck_runner
from deck_runner import ROOT, run_deck


def error(at_read, elsewhere, offset, read_from):
    """PWL text of offset plus an error that reads at_read for 0.2 us from read_from (us) and elsewhere
    before."""
    times = ["0", f"{read_from - 0.01:.3f}u", f"{read_from:.3f}u", f"{read_from + 0.2:.3f}u"]
    levels = [offset + elsewhere, offset + elsewhere, offset + at_read, offset + at_read]
    return "pwl(" + " ".join(f"{time} {level:.6g}" for time, level in zip(times, levels)) + ")"


def stand_in(cm1, cm2, read_from=3.0, x2_name="x2p"):
    """A modulator whose OTA outputs are sources 0.2 V apart around vcm plus a common-mode error."""
    return deck_runner.stand_in("0", "0", lambda offset: error(*cm1, offset, read_from),
                                lambda offset: error(*cm2, offset, read_from), x2_name)


def run_powerup(folder, modulator, wait="1u", stop="{release + 2.05u}"):
    """Run the bench with the given wait; the read falls 2 us after the release, at wait + 2.149 us."""
    planned = re.search(r"(?m)^\.param wait = (\S+)$", (ROOT / "benches" / "powerup.sp").read_text())
    assert planned, "the bench has no wait parameter"
    return run_deck(folder, "powerup", modulator, stop, "{release + 2.05u}",
                    edits=[(planned.group(0), f".param wait = {wait}")])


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


def test_read_follows_the_wait(tmp_path):
    print("running the power-up measures with a 1.5 us wait: the read moves to 3.649 us", flush=True)
    code, figures, log = run_powerup(tmp_path, stand_in((7e-3, 30e-3), (-2e-3, -30e-3), read_from=3.5),
                                     wait="1.5u")
    assert code == 0, log
    assert figures["cm1_error_mv"] == pytest.approx(7, abs=0.05)
    assert figures["cm2_error_mv"] == pytest.approx(2, abs=0.05)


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
