"""Tests of the real-number modulator model."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import ideal_loop
import model_run
import spectrum
from model_run import ModelRunError

IDEAL = Path(__file__).parent / "cases" / "ideal_loop.params"
G32 = 2.8e-3


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model_run.compile_model(folder)
    return folder


def in_pairs(*runs):
    """Results of the given calls, two model runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return [future.result() for future in [pool.submit(run) for run in runs]]


# ideal loop

@pytest.mark.parametrize("osr32", [0, 1])
def test_ideal_parameters_give_the_ideal_loop_codes(folder, osr32):
    resonator = G32 if osr32 else 0.0
    sine, dc = in_pairs(lambda: model_run.run_sine(IDEAL, folder, osr32, 0.5, 67, 8192),
                        lambda: model_run.run_dc(IDEAL, folder, osr32, -0.3, 4096))
    for data in (sine, dc):
        codes = ideal_loop.run(data["u"], resonator=resonator)
        print(f"osr32 = {osr32}: {np.sum(data['code'] != codes)} of {codes.size} codes differ")
        assert np.array_equal(data["code"], codes)
    assert np.mean(dc["code"][32:]) == pytest.approx(-0.3, abs=0.01)


def test_ideal_loop_sndr(folder):
    wrong_sign = model_run.write_params(IDEAL, folder / "wrong_sign.params", g32=-G32)
    right, wrong = in_pairs(lambda: model_run.run_sine(IDEAL, folder, 1, 0.5, 131, 65536),
                            lambda: model_run.run_sine(wrong_sign, folder, 1, 0.5, 131, 65536))
    osr128 = model_run.run_sine(IDEAL, folder, 0, 0.5, 131, 65536)
    sndr32 = spectrum.sndr_db(right["code"], 32, 131)
    sndr32_wrong = spectrum.sndr_db(wrong["code"], 32, 131)
    sndr128 = spectrum.sndr_db(osr128["code"], 128, 131)
    print(f"-6 dBFS at bin 131 of 65536: OSR 32 {sndr32:.2f} dB, with g32 = {-G32} {sndr32_wrong:.2f} dB,"
          f" OSR 128 {sndr128:.2f} dB")
    assert 65 <= sndr32 <= 67.5
    assert 90 <= sndr128 <= 95
    assert sndr32_wrong < sndr32 - 4


# noise

def test_noise_adds_sigma_squared_over_osr(folder):
    sigma = 0.01
    noisy = model_run.write_params(IDEAL, folder / "noisy.params", noise32=sigma)
    quiet, loud = in_pairs(lambda: model_run.run_sine(IDEAL, folder, 1, 0.5, 67, 2 ** 17),
                           lambda: model_run.run_sine(noisy, folder, 1, 0.5, 67, 2 ** 17))
    added = spectrum.inband_powers(loud["code"], 32, 67)[1] - spectrum.inband_powers(quiet["code"], 32, 67)[1]

    # Expect sigma^2 / OSR = 3.1e-6 FS^2 (-55.05 dB), because n1 reaches the output through 1 - NTF,
    # which stays within 0.1 dB of 1 in band.
    expected = 10 * math.log10(sigma ** 2 / 32)
    measured = 10 * math.log10(added)
    print(f"in-band noise added by n1: {measured:.2f} dB FS^2, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


# replay

def test_replay_of_own_run_predicts_every_state(folder):
    params = model_run.write_params(IDEAL, folder / "slow.params", slew1=0.15, tau1=4.0, slew2=0.05,
                                    tau2=3.0, leak1=1e-3, leak2=2e-3, noise32=1e-4, cm1_start=1.2,
                                    cm1_ratio=0.5, swing1_high=1.5, swing1_low=0.3)
    own = model_run.run_sine(params, folder, 1, 0.5, 67, 16384, release=4)

    # start each cycle from the states that the run held before it
    before1 = np.concatenate([[0.0], own["x1"][:-1]])
    before2 = np.concatenate([[0.0], own["x2"][:-1]])
    codes = own["code"].copy()
    codes[5000] = -codes[5000] if codes[5000] else 1
    replayed, flipped = in_pairs(
        lambda: model_run.run_replay(params, folder, 1, own["u"], own["code"], before1, before2, release=4),
        lambda: model_run.run_replay(params, folder, 1, own["u"], codes, before1, before2, release=4))
    assert np.array_equal(replayed["u"], own["u"])
    assert np.array_equal(replayed["x1"], own["x1"])
    assert np.array_equal(replayed["x2"], own["x2"])
    assert np.array_equal(replayed["code"], own["code"])

    # Check that a changed code moves only the prediction of its own cycle
    assert np.array_equal(flipped["x1"][:5000], own["x1"][:5000])
    assert flipped["x1"][5000] != own["x1"][5000]
    assert np.array_equal(flipped["x1"][5001:], own["x1"][5001:])


# settling, swing and common mode

@pytest.mark.parametrize("level", [0.25, -0.25])
@pytest.mark.parametrize("slew, tau, first", [
    (1e-3, 10.0, 0.125 - (0.1 - 1e-3 * 42) / 0.8),
    (1e-2, 5.0, 0.125 - 0.05 * math.exp(-(42 - 5) / 5) / 0.8),
    (1.0, 10.0, 0.125 * (1 - math.exp(-4.2))),
])
def test_first_integrator_settling(folder, level, slew, tau, first):
    params = model_run.write_params(IDEAL, folder / "settle1.params", slew1=slew, tau1=tau)
    data = model_run.run_dc(params, folder, 0, level, 4)
    assert data["x1"][0] == pytest.approx(math.copysign(first, level), rel=1e-12)


def test_second_integrator_slews(folder):
    params = model_run.write_params(IDEAL, folder / "settle2.params", slew2=1e-3, tau2=10.0)
    data = model_run.run_dc(params, folder, 0, 0.25, 4)
    assert data["x1"][0] == 0.125
    assert data["x2"][1] == pytest.approx(0.125 - (0.1 - 1e-3 * 42) / 0.8, rel=1e-12)


def test_swing_follows_the_settling_common_mode(folder):
    params = model_run.write_params(IDEAL, folder / "swing.params", cm1_start=0.92, cm1_ratio=0.25,
                                    swing1_high=0.95, swing1_low=0.0)
    data = model_run.run_dc(params, folder, 0, 0.5, 4, release=3)

    # Limits 2 * (0.95 - cm) / 0.8 with cm = 0.92, 0.905, 0.90125
    assert data["x1"][:3] == pytest.approx([0.075, -0.1125, 0.121875], rel=1e-12)
    assert data["x2"][:3] == pytest.approx([0.0, 0.075, -0.0375], rel=1e-12)


# refused inputs

def test_parameter_file_without_a_name(folder):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("thlo")]
    params = folder / "no_thlo.params"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelRunError, match="no value for thlo"):
        model_run.run_dc(params, folder, 0, 0.0, 64)


def test_parameter_file_with_unknown_or_garbled_lines(folder):
    text = IDEAL.read_text()
    unknown = folder / "unknown.params"
    unknown.write_text(text + "a3 1\n")
    with pytest.raises(ModelRunError, match="unknown parameter a3"):
        model_run.run_dc(unknown, folder, 0, 0.0, 64)
    garbled = folder / "garbled.params"
    garbled.write_text(text.replace("a2           1", "a2           1.0x"))
    with pytest.raises(ModelRunError, match="cannot read '1.0x'"):
        model_run.run_dc(garbled, folder, 0, 0.0, 64)
    with pytest.raises(ModelRunError, match="no parameter file"):
        model_run.run_dc(folder / "absent.params", folder, 0, 0.0, 64)


def test_parameter_copy_refuses_an_absent_name(folder):
    copy = model_run.write_params(IDEAL, folder / "copy.params", seed=7, noise128=2e-5)
    values = model_run.read_params(copy)
    assert values["seed"] == "7" and values["noise128"] == "2e-05" and values["a1"] == "0.5"
    with pytest.raises(ModelRunError, match="no parameter a3"):
        model_run.write_params(IDEAL, folder / "bad.params", a3=1)


def test_missing_plusarg_or_stimulus(folder):
    with pytest.raises(ModelRunError, match="no \\+amplitude"):
        model_run.run(IDEAL, folder, 0, "sine", 64, 1, plusargs={"bin": 3, "cycles": 64})
    with pytest.raises(ModelRunError, match="unknown stimulus"):
        model_run.run(IDEAL, folder, 0, "ramp", 64, 1, plusargs={"cycles": 64})


def test_short_or_garbled_output(folder):
    with pytest.raises(ModelRunError, match="65 finished cycles"):
        model_run.run(IDEAL, folder, 0, "dc", 65, 1, plusargs={"amplitude": 0.1, "cycles": 64})

    # Check the reader on its own
    output = folder / "output.txt"
    good = "0.1 1 0.2 0.3 -0.4 0.6\n"
    for text, problem in [(good * 3, "holds 3 cycles"), (good * 3 + "0.1 1 0.2 0.3\n", "not 'u code"),
                          (good * 3 + "0.1 2 0.2 0.3 -0.4 0.6\n", "code other than"),
                          (good * 3 + "0.1 1 nan 0.3 -0.4 0.6\n", "not finite")]:
        output.write_text(text)
        with pytest.raises(ModelRunError, match=problem):
            model_run._read_output(output, 4)
    output.write_text(good * 4)
    assert model_run._read_output(output, 4)["ylo"][3] == 0.6
