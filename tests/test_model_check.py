import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_check  # noqa: E402
from model_check import CheckError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_modes_follow_the_transistor_decks():
    nd = model_check.read_mode(ROOT / "benches" / "hbm_nd.sp")
    assert (nd["zap"], nd["ground"], nd["vzap"]) == ("PAD3", "VDD", -2000.0)
    ps = model_check.read_mode(ROOT / "benches" / "hbm_ps.sp")
    assert (ps["zap"], ps["ground"], ps["vzap"]) == ("PAD3", "VSS", 2000.0)


def test_deck_without_ground_fails():
    with pytest.raises(CheckError):
        model_check.read_mode(CASES / "model_mode_garbled.sp")
    with pytest.raises(CheckError):
        model_check.read_mode(CASES / "absent.sp")


def test_transistor_deck_keeps_the_circuit():
    deck = model_check.transistor_deck("nd", "/h.spice", "/n.spice", Path("/w"))
    lines = deck.splitlines()
    assert "Vzapped ZAP PAD3 0" in lines and "Vground VDD 0 0" in lines
    assert ".param vzap = -2000" in lines
    assert f".include {ROOT / 'cells/budpadguard.spice'}" in lines
    assert any(line.startswith("Xzap ZAP 0 hbm_tester") for line in lines)
    assert sum(line.startswith(".control") for line in lines) == 1
    assert "meas tran peak_v max pad from=2n to=1u" in lines


def test_error_is_relative_to_the_transistors():
    assert model_check.error_pct(5.5, 5.0) == pytest.approx(10.0)
    assert model_check.error_pct(4.5, 5.0) == pytest.approx(10.0)
    assert model_check.error_pct(5.0, 4.0) == pytest.approx(25.0)
    with pytest.raises(CheckError):
        model_check.error_pct(5.0, 0.0)
