import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import pad_wiring  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ASSEMBLY = os.path.join(CASES, "wiring_assembly.spice")
LEAF = os.path.join(CASES, "wiring_leaf.spice")


def test_capacitance_on_pad():
    # 12.5 + 3.5 + 1 fF; a capacitor from PAD to itself and one between the rails do not count
    assert pad_wiring.capacitance_on(ASSEMBLY, "PAD") == pytest.approx(17e-15)
    assert pad_wiring.capacitance_on(LEAF, "PAD") == pytest.approx(4e-15)


def test_wiring_is_assembly_less_leaves(tmp_path):
    out = tmp_path / "wiring.spice"
    assert pad_wiring.main([ASSEMBLY, LEAF, "--out", str(out)]) == 0
    line = [text for text in out.read_text().splitlines() if text.startswith(".param")][0]
    assert float(line.split("=")[1]) == pytest.approx(13e-15)


def test_leaves_larger_than_assembly_fail(tmp_path):
    # the leaf given as the assembly: 4 fF less 17 fF
    assert pad_wiring.main([LEAF, ASSEMBLY, "--out", str(tmp_path / "out.spice")]) == 1


def test_units():
    assert pad_wiring.farads("1.5f", "x") == pytest.approx(1.5e-15)
    assert pad_wiring.farads("2.0e-3p", "x") == pytest.approx(2e-15)
    assert pad_wiring.farads("7fF", "x") == pytest.approx(7e-15)
    with pytest.raises(pad_wiring.WiringError):
        pad_wiring.farads("1.5q", "x")


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(pad_wiring.WiringError, match="cannot read"):
        pad_wiring.capacitance_on(str(tmp_path / "none.spice"), "PAD")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 PAD VSS\n")
    with pytest.raises(pad_wiring.WiringError, match="without a value"):
        pad_wiring.capacitance_on(str(garbled), "PAD")
    other = tmp_path / "other.spice"
    other.write_text("C0 A VSS 1f\n")
    with pytest.raises(pad_wiring.WiringError, match="no net PAD"):
        pad_wiring.capacitance_on(str(other), "PAD")
