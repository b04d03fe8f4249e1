import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import junction_areas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(CASES, "junction_schematic.spice")
EXTRACTED = os.path.join(CASES, "junction_extracted.spice")


def fixed_lines():
    with open(EXTRACTED, encoding="utf-8") as handle:
        text, count = junction_areas.fix(handle.read(), junction_areas.schematic_devices(SCHEMATIC, "cell"))
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}, count


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_each_finger_gets_its_share():
    lines, count = fixed_lines()
    assert count == 2
    for name in ("X0", "X1"):
        figures = params(lines[name])
        # schematic figures over two fingers: as 40p, ad 20p, ps 60u, pd 30u
        assert junction_areas.value(figures["as"]) == pytest.approx(20e-12)
        assert junction_areas.value(figures["ad"]) == pytest.approx(10e-12)
        assert junction_areas.value(figures["ps"]) == pytest.approx(30e-6)
        assert junction_areas.value(figures["pd"]) == pytest.approx(15e-6)


def test_other_devices_and_capacitors_kept():
    lines, _ = fixed_lines()
    assert params(lines["X2"])["as"] == "0.5p"
    assert lines["C0"] == "C0 PAD VDD 1.5f"


def test_no_fitting_schematic_device_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cell PAD VDD\nxjunction PAD gate PAD VDD sg13_hv_pmos w=5u l=0.5u ng=2"
                         " as=40p ad=20p ps=60u pd=30u\n.ends cell\n")
    with open(EXTRACTED, encoding="utf-8") as handle:
        with pytest.raises(junction_areas.NetlistError, match="no schematic device"):
            junction_areas.fix(handle.read(), junction_areas.schematic_devices(str(schematic), "cell"))


def test_garbled_value_fails():
    with pytest.raises(junction_areas.NetlistError, match="not a number"):
        junction_areas.value("12q")


def test_missing_files_fail(tmp_path):
    with pytest.raises(junction_areas.NetlistError, match="cannot read"):
        junction_areas.schematic_devices(str(tmp_path / "none.spice"), "cell")
    assert junction_areas.main([str(tmp_path / "none.spice"), "--schematic", SCHEMATIC, "cell",
                                "--out", str(tmp_path / "out.spice")]) == 1


def test_cell_without_shorted_devices_fails(tmp_path):
    extracted = tmp_path / "plain.spice"
    extracted.write_text(".subckt cell OUT VDD\nX2 OUT gate VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u"
                         " w=1u l=0.5u\n.ends cell\n")
    with pytest.raises(junction_areas.NetlistError, match="no extracted device"):
        junction_areas.fix(extracted.read_text(), junction_areas.schematic_devices(SCHEMATIC, "cell"))


def test_pieces_of_one_net_count_as_one():
    extracted = ".subckt cell PAD OUT VDD\nX0 PAD__t1 gate PAD__t0 VDD__t0 sg13_hv_pmos ad=10p pd=15u as=0 ps=0" \
                " w=1.26u l=0.5u\n.ends cell\n"
    text, count = junction_areas.fix(extracted, junction_areas.schematic_devices(SCHEMATIC, "cell"))
    assert count == 1
    line = [text_line for text_line in text.splitlines() if text_line.startswith("X0")][0]
    assert junction_areas.value(params(line)["as"]) == pytest.approx(20e-12)


def two_cell_case(tmp_path, name, width, junction, gate0, gate1):
    """A flat extraction of the test cell and a second cell NAME, and the arguments to fix it."""
    second = tmp_path / f"{name}.spice"
    second.write_text(f".subckt {name} A VDD\nxsmall A gate A VDD sg13_hv_pmos w={width} l=0.5u ng=1"
                      f" {junction}\n.ends {name}\n")
    extracted = tmp_path / "flat.spice"
    extracted.write_text(f"X0 PAD {gate0} PAD VDD sg13_hv_pmos ad=10p pd=15u as=0 ps=0 w=1.26u l=0.5u\n"
                         f"X1 A {gate1} A VDD sg13_hv_pmos ad=0 pd=0 as=9p ps=9u w={width} l=0.5u\n")
    out = tmp_path / "out.spice"
    arguments = [str(extracted), "--schematic", SCHEMATIC, "cell", "--schematic", str(second), name,
                 "--out", str(out)]
    return arguments, out


def x_lines(out):
    return {line.split()[0]: line for line in out.read_text().splitlines() if line.startswith("X")}


def test_devices_of_two_cells(tmp_path):
    arguments, out = two_cell_case(tmp_path, "other", "1u", "as=2p ad=2p ps=6u pd=6u", "g", "g")
    assert junction_areas.main(arguments) == 0
    lines = x_lines(out)
    assert junction_areas.value(params(lines["X0"])["as"]) == pytest.approx(20e-12)
    assert junction_areas.value(params(lines["X1"])["ad"]) == pytest.approx(2e-12)


def test_instance_tells_alike_fingers_apart(tmp_path):
    arguments, out = two_cell_case(tmp_path, "twin", "1.26u", "as=3p ad=3p ps=7u pd=7u", "xup_gate", "xtwin_gate")
    assert junction_areas.main(arguments) == 1
    assert junction_areas.main(arguments + ["--instance", "cell=xup", "--instance", "twin=xtwin"]) == 0
    lines = x_lines(out)
    assert junction_areas.value(params(lines["X0"])["as"]) == pytest.approx(20e-12)
    assert junction_areas.value(params(lines["X1"])["as"]) == pytest.approx(3e-12)
