import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import stress  # noqa: E402
from rawfile import write_raw  # noqa: E402

TIME = np.linspace(0, 1e-6, 101)


def listing(path, lines):
    body = [f"  {10 + i} : {line} w=1e-6 l=6e-7" for i, line in enumerate(lines)]
    path.write_text("* expanded deck\n" + "\n".join(body) + "\n")


def run(tmp_path, devices, vectors, *extra):
    listing(tmp_path / "devices.lst", devices)
    write_raw(tmp_path / "run.raw", {"time": TIME, **vectors})
    return stress.main(["--listing", str(tmp_path / "devices.lst"),
                        "--raw", str(tmp_path / "run.raw"), *extra])


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_known_drain_source_voltage(tmp_path, capsys):
    ramp = 6.0 * TIME / TIME[-1]
    assert run(tmp_path, ["n.xa.xm1.nsg13_hv_nmos pad g 0 0 xa.xm1:sg13g2_hv_nmos_psp"],
               {"v(pad)": ramp, "v(g)": np.zeros_like(TIME)}, "--primary", "") == 0
    assert figures(capsys.readouterr().out)["stress_v"] == pytest.approx(6.0, abs=1e-3)


def test_worst_device_either_order(tmp_path, capsys):
    devices = ["n.xa.xm1.nsg13_hv_nmos a g 0 0 xa.xm1:sg13g2_hv_nmos_psp",
               "n.xb.xm1.nsg13_hv_pmos b g vdd vdd xb.xm1:sg13g2_hv_pmos_psp"]
    vectors = {"v(a)": np.full_like(TIME, 4.0), "v(b)": np.full_like(TIME, -1.0),
               "v(g)": np.zeros_like(TIME), "v(vdd)": np.full_like(TIME, 4.0)}
    for order in (devices, devices[::-1]):
        assert run(tmp_path, order, vectors, "--primary", "") == 0
        out = capsys.readouterr().out
        assert figures(out)["stress_v"] == pytest.approx(5.0, abs=1e-6)
        assert "xb.xm1" in out


def test_primary_oxide_and_junction_sign(tmp_path, capsys):
    devices = ["n.xpad.xup.xm1.nsg13_hv_pmos pad g pad vdd x:sg13g2_hv_pmos_psp",
               "n.xpad.xsw.xm1.nsg13_hv_nmos pad g2 out 0 x:sg13g2_hv_nmos_psp"]
    # pad 3 V below the n-well: the p+ junction is reverse biased by 3 V
    vectors = {"v(pad)": np.full_like(TIME, -3.0), "v(g)": np.full_like(TIME, 2.0),
               "v(vdd)": np.zeros_like(TIME), "v(g2)": np.zeros_like(TIME),
               "v(out)": np.full_like(TIME, -1.0)}
    assert run(tmp_path, devices, vectors, "--primary", r"\.xup\.") == 0
    found = figures(capsys.readouterr().out)
    assert found["primary_oxide_v"] == pytest.approx(5.0, abs=1e-6)
    assert found["primary_junction_v"] == pytest.approx(3.0, abs=1e-6)
    assert found["stress_v"] == pytest.approx(3.0, abs=1e-6)

    # pad 3 V above the n-well: forward, so no reverse bias
    vectors["v(pad)"] = np.full_like(TIME, 3.0)
    assert run(tmp_path, devices, vectors, "--primary", r"\.xup\.") == 0
    assert figures(capsys.readouterr().out)["primary_junction_v"] == pytest.approx(-3.0, abs=1e-6)


def test_missing_files_fail(tmp_path):
    assert stress.main(["--listing", str(tmp_path / "none.lst"), "--raw", str(tmp_path / "none.raw")]) == 1


def test_garbled_raw_fails(tmp_path):
    listing(tmp_path / "devices.lst", ["n.xa.xm1.nsg13_hv_nmos a g 0 0 x:sg13g2_hv_nmos_psp"])
    (tmp_path / "run.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00\x01")
    assert stress.main(["--listing", str(tmp_path / "devices.lst"), "--raw", str(tmp_path / "run.raw"),
                        "--primary", ""]) == 1


def test_missing_node_fails(tmp_path):
    assert run(tmp_path, ["n.xa.xm1.nsg13_hv_nmos a g 0 0 x:sg13g2_hv_nmos_psp"],
               {"v(a)": np.ones_like(TIME)}, "--primary", "") == 1


def test_unmatched_primary_fails(tmp_path):
    assert run(tmp_path, ["n.xa.xm1.nsg13_hv_nmos a g 0 0 x:sg13g2_hv_nmos_psp"],
               {"v(a)": np.ones_like(TIME), "v(g)": np.ones_like(TIME)}, "--primary", r"\.xup\.") == 1


SWITCHES = ["n.xdut.xsense0.xpassn.nsg13_hv_nmos tap sense gn 0 x:sg13g2_hv_nmos_psp",
            "n.xdut.xforce.xpassn.nsg13_hv_nmos aout force gn 0 x:sg13g2_hv_nmos_psp",
            "n.xdut.xpad0.xforce.xup.nsg13_hv_pmos ftap g ftap vdd x:sg13g2_hv_pmos_psp"]
SWITCH_VOLTS = {"v(tap)": np.full_like(TIME, 4.5), "v(sense)": np.full_like(TIME, 1.0),
                "v(aout)": np.full_like(TIME, 0.5), "v(force)": np.full_like(TIME, 2.5),
                "v(gn)": np.zeros_like(TIME), "v(ftap)": np.full_like(TIME, 6.0),
                "v(g)": np.zeros_like(TIME), "v(vdd)": np.zeros_like(TIME)}
GROUPS = ["--group", r"sense_switch=^xdut\.xsense\d+\.", "--group", r"force_switch=^xdut\.xforce(tap\d+)?\."]


def test_switch_groups_known(tmp_path, capsys):
    assert run(tmp_path, SWITCHES, SWITCH_VOLTS, "--primary", "", *GROUPS) == 0
    found = figures(capsys.readouterr().out)
    assert found["sense_switch_stress_v"] == pytest.approx(4.5, abs=1e-6)
    # the force tap's own pair is in the pad core, not a force switch
    assert found["force_switch_stress_v"] == pytest.approx(2.5, abs=1e-6)
    assert found["stress_v"] == pytest.approx(6.0, abs=1e-6)


def test_switch_group_worst_either_order(tmp_path, capsys):
    devices = SWITCHES[:2] + ["n.xdut.xforcetap0.xpassn.nsg13_hv_nmos ftap force gn 0 x:sg13g2_hv_nmos_psp"]
    for order in (devices, devices[::-1]):
        assert run(tmp_path, order, SWITCH_VOLTS, "--primary", "", *GROUPS) == 0
        out = capsys.readouterr().out
        assert figures(out)["force_switch_stress_v"] == pytest.approx(6.0, abs=1e-6)
        assert "worst force_switch device xdut.xforcetap0.xpassn" in out


def test_group_without_device_fails(tmp_path):
    assert run(tmp_path, SWITCHES[:1], SWITCH_VOLTS, "--primary", "", *GROUPS) == 1


def test_garbled_group_fails(tmp_path):
    for group in ("force_switch", "force_switch=", "Force=x", "force_switch=(unclosed"):
        assert run(tmp_path, SWITCHES, SWITCH_VOLTS, "--primary", "", "--group", group) == 1
