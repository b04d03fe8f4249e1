import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import xschem_check  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
CELL = os.path.join(CASES, "xschem_buffer.spice")
RCFILE = os.path.join(ROOT, "xschem", "xschemrc")


def case(name):
    return os.path.join(CASES, name)


def differences(netlist):
    return xschem_check.check_files("xschem_buffer", CELL, case(netlist))


def test_matching_netlist_passes():
    # inner net gate is net1 in the netlist, and m, ng, b appear only there
    assert differences("xschem_match.spice") == []
    assert xschem_check.main(["xschem_buffer", "--compare", CELL, case("xschem_match.spice")]) == 0


def test_changed_width_fails():
    assert differences("xschem_width.spice") == ["xp: w 2u in the SPICE cell, 4u in the schematic"]


def test_swapped_connection_fails():
    found = differences("xschem_swapped.spice")
    assert "xn terminal 1: out in the SPICE cell, vss in the schematic" in found
    assert "xn terminal 3: vss in the SPICE cell, out in the schematic" in found
    assert len(found) == 2


def test_missing_device_fails():
    assert differences("xschem_missing.spice") == ["xtie: in the SPICE cell, not in the schematic"]


def test_missing_file_fails(capsys):
    with pytest.raises(xschem_check.CheckError):
        differences("xschem_absent.spice")
    assert xschem_check.main(["xschem_buffer", "--compare", CELL, case("xschem_absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_truncated_netlist_fails():
    with pytest.raises(xschem_check.CheckError, match="no .ends"):
        differences("xschem_truncated.spice")


def test_values():
    assert xschem_check.same_value("8.00p", "8p")
    assert xschem_check.same_value("1meg", "1e6")
    assert not xschem_check.same_value("1m", "1meg")
    assert not xschem_check.same_value("2u", "4u")
    assert xschem_check.same_value("{r_rail_vdd / 2}", "{r_rail_vdd/2}")
    assert not xschem_check.same_value("{r_rail_vdd / 2}", "{r_rail_vss / 2}")


def test_schematic_netlists_and_matches(tmp_path):
    netlist = xschem_check.run_xschem("xschem_buffer", CASES, str(tmp_path), RCFILE)
    assert xschem_check.check_files("xschem_buffer", CELL, netlist) == []


def test_missing_symbol_fails(tmp_path):
    # xschem itself exits 0 and drops the instance
    with pytest.raises(xschem_check.CheckError, match="Symbol not found"):
        xschem_check.run_xschem("xschem_lost", CASES, str(tmp_path), RCFILE)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem_check.CheckError, match="missing"):
        xschem_check.run_xschem("xschem_absent", CASES, str(tmp_path), RCFILE)
