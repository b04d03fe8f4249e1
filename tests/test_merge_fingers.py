import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import merge_fingers  # noqa: E402
from junction_areas import NetlistError, value  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers_extracted.spice")


def merged():
    with open(CASE, encoding="utf-8") as handle:
        text, removed = merge_fingers.merge(handle.read())
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}, removed


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_parallel_fingers_become_one_device_with_m():
    lines, removed = merged()
    assert removed == 2
    assert "X1" not in lines and "X2" not in lines
    figures = params(lines["X0"])
    assert figures["m"] == "3"
    # X0's drain is VDD; X1 is drawn the other way round, so its as/ps count on that drain:
    # drain (2 + 8 + 1) / 3 pF, source (4 + 6 + 3) / 3 pF
    assert value(figures["ad"]) == pytest.approx(11e-12 / 3)
    assert value(figures["as"]) == pytest.approx(13e-12 / 3)
    assert value(figures["pd"]) == pytest.approx(55e-6 / 3)
    assert value(figures["ps"]) == pytest.approx(65e-6 / 3)
    assert lines["X0"].split()[1:5] == ["VDD", "G", "VSS", "VSS"]


def test_other_length_other_model_and_capacitor_kept():
    lines, _ = merged()
    assert "m" not in params(lines["X3"])
    assert params(lines["X3"])["l"] == "1u"
    assert "m" not in params(lines["X4"])
    assert lines["C0"] == "C0 VDD VSS 1f"


def test_a_multiplied_device_is_refused():
    with pytest.raises(NetlistError):
        merge_fingers.merge("X0 D G S B sg13_hv_nmos w=10u l=0.6u m=2\n")


def test_a_garbled_area_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge("X0 D G S B sg13_hv_nmos ad=abc w=10u l=0.6u\n")


def test_a_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1


def test_nothing_to_merge_fails(tmp_path):
    path = tmp_path / "single.spice"
    path.write_text("X0 D G S B sg13_hv_nmos w=10u l=0.6u\n")
    assert merge_fingers.main([str(path), "--out", str(tmp_path / "out.spice")]) == 1
