"""Tests of the junction sums per net and of the merged netlist."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import junction_sums
import merge_netlist
from junction_sums import NetlistError


def sums(name):
    return junction_sums.junction_sums(junction_sums.parse(CASES / name)[1])


def test_fingers_sum_to_the_drawn_row():
    found = sums("junctions_fingers.spice")
    assert found["a"] == pytest.approx([0.87, 7.74])
    assert found["b"] == pytest.approx([0.58, 5.16])
    assert found["vss"] == pytest.approx([0.58, 4.58])


def test_m_multiplies_the_junctions():
    found = sums("junctions_merged.spice")
    assert found["a"] == pytest.approx([0.87, 7.74])
    assert found["b"] == pytest.approx([0.58, 5.16])


def test_magic_merge_keeps_the_first_finger():
    found = sums("junctions_magic.spice")
    assert found["a"] == pytest.approx([1.16, 10.32])
    assert found["b"] == pytest.approx([0.58, 5.16])


def test_nets_pair_by_structure_and_agree():
    rows, unpaired = junction_sums.compare(junction_sums.parse(CASES / "junctions_merged.spice"),
                                           junction_sums.parse(CASES / "junctions_fingers.spice"))
    assert not unpaired
    names = {tuple(row[0]): tuple(row[1]) for row in rows}
    assert names[("mid",)] == ("a_100_200#",)
    assert names[("a",)] == ("a",)
    assert junction_sums.largest(rows)[1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    rows = [(["a"], ["a"], [1.0, 4.0], [1.5, 4.0]), (["b"], ["b"], [2.0, 6.0], [2.0, 8.0])][::order]
    worst, size = junction_sums.largest(rows)
    assert worst[1] == ["b"]
    assert size == pytest.approx(2.0)


def test_garbled_and_missing_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="lacks as"):
        junction_sums.parse(CASES / "junctions_garbled.spice")
    with pytest.raises(NetlistError, match="cannot read"):
        junction_sums.parse(tmp_path / "absent.spice")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "junction_sums.py"), str(CASES / "junctions_garbled.spice"),
                             str(CASES / "junctions_fingers.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_passes_equal_sums_and_fails_a_difference(tmp_path):
    command = [sys.executable, str(ROOT / "tools" / "junction_sums.py")]
    result = subprocess.run(command + [str(CASES / "junctions_merged.spice"), str(CASES / "junctions_fingers.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "largest difference 0.0000" in result.stdout
    wrong = tmp_path / "wrong.spice"
    wrong.write_text((CASES / "junctions_merged.spice").read_text().replace("as=0.2175", "as=0.29"))
    result = subprocess.run(command + [str(wrong), str(CASES / "junctions_fingers.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "largest difference 0.2900 on a" in result.stdout


def test_merged_device_gets_the_mean_junctions():
    fingers = junction_sums.parse(CASES / "junctions_fingers.spice")[1]
    merged = junction_sums.parse(CASES / "junctions_magic.spice")[1]
    devices = merge_netlist.spread_junctions(fingers, merged)
    values = devices[0][3]
    assert [values[key] for key in ("ad", "pd", "as", "ps", "m")] == pytest.approx([0.2175, 1.935, 0.145, 1.29, 4])


def test_merge_refuses_a_wrong_finger_count():
    fingers = junction_sums.parse(CASES / "junctions_fingers.spice")[1][1:]
    merged = junction_sums.parse(CASES / "junctions_magic.spice")[1]
    with pytest.raises(NetlistError, match="stands for 4 fingers"):
        merge_netlist.spread_junctions(fingers, merged)


def test_merged_netlist_keeps_ports_and_sums(tmp_path):
    shutil.copy(CASES / "junctions_fingers.spice", tmp_path / "pair.fingers.spice")
    shutil.copy(CASES / "junctions_magic.spice", tmp_path / "pair.magic.spice")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_netlist.py"), "pair", "--folder", str(tmp_path),
                             "--schematic", str(CASES / "junctions_schematic.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 MOS merged into 2" in result.stdout
    text = (tmp_path / "pair.spice").read_text()
    assert ".subckt pair a b g vss" in text
    assert " m=4" in text
    assert "X4 xl_mid b vss vss " in text
    assert "C0 a xl_mid 1.5e-15" in text
    assert sums_of(tmp_path / "pair.spice")["a"] == pytest.approx([0.87, 7.74])


def merged_with_capacitors(folder, extra):
    """The merged netlist of the pair case with more capacitors written at the end of both of Magic's netlists."""
    folder.mkdir()
    for name in ("fingers", "magic"):
        text = (CASES / f"junctions_{name}.spice").read_text().replace(".ends", extra + ".ends")
        (folder / f"pair.{name}.spice").write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_netlist.py"), "pair", "--folder", str(folder),
                             "--schematic", str(CASES / "junctions_schematic.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return (folder / "pair.spice").read_text()


def test_merged_netlist_is_the_same_whatever_magic_order(tmp_path):
    one = merged_with_capacitors(tmp_path / "one", "C1 g b 0.2f\nC2 a vss 0.7f\nC3 b a 0\n")
    other = merged_with_capacitors(tmp_path / "other", "C7 a vss 0.7f\nC5 b a 0\nC9 b g 0.2f\n")
    assert one == other
    capacitors = [line for line in one.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 a vss 7e-16", "C1 a xl_mid 1.5e-15", "C2 b g 2e-16"]


def test_merged_netlist_needs_every_port(tmp_path):
    shutil.copy(CASES / "junctions_fingers.spice", tmp_path / "pair.fingers.spice")
    shutil.copy(CASES / "junctions_magic.spice", tmp_path / "pair.magic.spice")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((CASES / "junctions_schematic.spice").read_text().replace("a b g vss\n", "a b g vss extra\n", 1))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_netlist.py"), "pair", "--folder", str(tmp_path),
                             "--schematic", str(schematic)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no label for extra" in result.stderr


def sums_of(path):
    return junction_sums.junction_sums(junction_sums.parse(path)[1])
