import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VT_27 = 8.617333e-5 * 300.15


def diode_voltage(current, saturation, slope, resistance):
    return slope * np.log(current / saturation + 1.0) + resistance * current


# forward conduction

def test_exponential_known_answer():
    current = np.logspace(-8, 0.3, 400)
    voltage = diode_voltage(current, 2e-15, 1.1 * VT_27, 1.25)
    saturation, slope, resistance, worst = model_fit.fit_exponential(current, voltage)
    assert saturation == pytest.approx(2e-15, rel=0.02)
    assert slope / VT_27 == pytest.approx(1.1, rel=0.002)
    assert resistance == pytest.approx(1.25, rel=0.002)
    assert worst < 1e-4


def test_exponential_reversed_current_fails():
    current = np.logspace(-8, 0.3, 400)
    voltage = diode_voltage(current, 2e-15, 1.1 * VT_27, 1.25)
    with pytest.raises(FitError):
        model_fit.fit_exponential(-current, voltage)


def test_exponential_falling_voltage_fails():
    current = np.logspace(-8, 0.3, 400)
    with pytest.raises(FitError):
        model_fit.fit_exponential(current, 3.0 - np.log10(current))


def test_exponential_too_little_current_fails():
    current = np.logspace(-9, -7, 50)
    with pytest.raises(FitError):
        model_fit.fit_exponential(current, diode_voltage(current, 1e-15, VT_27, 1.0))


# resistance line and switch table

def test_line_gives_resistance_and_sign():
    voltage = np.linspace(-1, 1, 41)
    slope, intercept = model_fit.fit_line(voltage, voltage / 301.4 + 2e-6)
    assert 1 / slope == pytest.approx(301.4, rel=1e-6)
    assert intercept == pytest.approx(2e-6, rel=1e-3)
    slope, _ = model_fit.fit_line(voltage, -voltage / 301.4)
    assert slope < 0


def test_line_needs_two_points():
    with pytest.raises(FitError):
        model_fit.fit_line([1.0, 1.0], [2.0, 3.0])


def test_table_reproduces_a_line():
    level = np.linspace(0.2, 3.1, 146)
    values, worst = model_fit.fit_table(level, 350 + 20 * level, 0.2, 0.1, 30)
    assert values[0] == pytest.approx(354.0)
    assert values[-1] == pytest.approx(350 + 20 * 3.1)
    assert worst < 1e-9


def test_table_outside_the_data_fails():
    level = np.linspace(0.2, 2.0, 50)
    with pytest.raises(FitError):
        model_fit.fit_table(level, level, 0.2, 0.1, 30)


# capacitance and clamp

def test_depletion_known_answer():
    bias = np.array([-3.6, -3.0, -2.4, -1.8, -1.2, -0.9, -0.6, -0.3, 0.0, 0.15, 0.3])
    capacitance = model_fit.depletion(bias, 20e-15, 150e-15, 0.8, 0.4)
    c0, cj, vj, m, worst = model_fit.fit_depletion(bias, capacitance)
    assert (c0, cj) == (pytest.approx(20e-15, rel=1e-3), pytest.approx(150e-15, rel=1e-3))
    assert (vj, m) == (pytest.approx(0.8, abs=1e-9), pytest.approx(0.4, abs=1e-9))
    assert worst < 1e-6


def test_depletion_negative_capacitance_fails():
    bias = np.linspace(-3, 0, 7)
    with pytest.raises(FitError):
        model_fit.fit_depletion(bias, -model_fit.depletion(bias, 0, 1e-13, 0.7, 0.5))


def test_clamp_known_answer():
    level = np.arange(0.5, 5.01, 0.25)
    current = model_fit.clamp_current(level, 0.5, 0.8, 0.14, 1.0)
    k, vth, smooth, theta, worst = model_fit.fit_clamp(level, current)
    assert k == pytest.approx(0.5, rel=0.01)
    assert vth == pytest.approx(0.8, abs=0.005)
    assert theta == pytest.approx(1.0, rel=0.02)
    assert worst < 1e-3
    assert model_fit.clamp_current(0.0, k, vth, smooth, theta) == pytest.approx(0.0, abs=1e-15)


def test_clamp_reversed_current_fails():
    level = np.arange(0.5, 5.01, 0.25)
    with pytest.raises(FitError):
        model_fit.fit_clamp(level, -model_fit.clamp_current(level, 0.5, 0.8, 0.14, 1.0))


def test_drive_level_between_the_levels():
    levels = np.array([0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 1.0])
    gates = np.where(levels > 0.52, levels, 0.23 * levels)
    assert model_fit.drive_level(levels, gates) == (pytest.approx(0.525), pytest.approx(0.05))
    with pytest.raises(FitError):
        model_fit.drive_level(levels, 0.2 * levels)
    with pytest.raises(FitError):
        model_fit.drive_level(levels, levels)


def test_lag_and_timer_known_answers():
    assert model_fit.first_order_lag(0.5e-9 * math.log(2)) == pytest.approx(0.5e-9)
    assert model_fit.timer_tau(4.4e-6 * math.log(1 / 0.6), 0.4) == pytest.approx(4.4e-6)
    with pytest.raises(FitError):
        model_fit.first_order_lag(-1e-9)


# reading the simulations and the generated files

def test_params_of_the_generated_include():
    values = model_fit.read_params(CASES / "model_drawn.spice")
    assert values["r_pad_up"] == pytest.approx(0.25)
    assert values["area_up_drawn"] == pytest.approx(271.656)
    assert values["c_pad_wiring"] == pytest.approx(29.7e-15)
    with pytest.raises(FitError):
        model_fit.require(values, ["r_clamp_vdd"], "model_drawn.spice")


def test_missing_files_fail(tmp_path):
    with pytest.raises(FitError):
        model_fit.read_params(tmp_path / "absent.spice")
    with pytest.raises(FitError):
        model_fit.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(FitError):
        model_fit.read_tester(tmp_path / "absent.spice")


def test_garbled_sweep_fails():
    with pytest.raises(FitError):
        model_fit.read_sweep(CASES / "model_garbled_sweep.txt")


def test_echoed_rows():
    text = (CASES / "model_junction.log").read_text()
    rows = model_fit.read_rows(text, "junction_c", 3, "model_junction.log")
    assert rows.shape == (2, 3)
    assert rows[0, 1] == pytest.approx(1.76e-13)
    with pytest.raises(FitError):
        model_fit.read_rows((CASES / "model_garbled_junction.log").read_text(), "junction_c", 3,
                            "model_garbled_junction.log")
    with pytest.raises(FitError):
        model_fit.read_rows(text, "clamp_c", 2, "model_junction.log")


def test_figures_once_each():
    assert model_fit.read_figures("peak_v = 5.1\n", ["peak_v"], "log") == {"peak_v": 5.1}
    with pytest.raises(FitError):
        model_fit.read_figures("early_v = 1\n", ["peak_v"], "log")
    with pytest.raises(FitError):
        model_fit.read_figures("peak_v = 5.1\npeak_v = 5.2\n", ["peak_v"], "log")
    with pytest.raises(FitError):
        model_fit.read_figures("peak_v = failed\n", ["peak_v"], "log")


def test_tester_values_are_the_transistor_bench_ones():
    tester = model_fit.read_tester(ROOT / "benches" / "hbm_tester.spice")
    assert tester["cesd"] == pytest.approx(100e-12)
    assert tester["resd"] == pytest.approx(1.5e3)
    assert tester["cs"] == pytest.approx(1e-12)
    assert tester["ls"] == pytest.approx(5e-6)
    assert tester["ct"] == pytest.approx(10e-12)
    assert tester["edge"] == pytest.approx(0.15e-9)
    assert (tester["open_exponent"], tester["span_exponent"]) == (-12.0, 13.0)
    with pytest.raises(FitError):
        model_fit.read_tester(CASES / "model_tester_garbled.spice")


def test_wire_loads_of_the_top():
    loads = model_fit.read_wire_loads(ROOT / "cells" / "budpadguard.spice")
    assert loads["aout"] == pytest.approx(40e-15)
    assert loads["int"] == pytest.approx(10e-15)


def test_written_package(tmp_path):
    path = tmp_path / "params.sv"
    model_fit.write_params({"UP_RS": 1.07}, {"channel": [360.0, 380.0]}, path, "tt")
    text = path.read_text()
    assert text.splitlines()[0].startswith("// Generated by scripts/model_fit.py")
    assert "localparam real UP_RS = 1.07;" in text
    assert "localparam integer CHANNEL_KNOTS = 2;" in text
    assert "1: return 380;" in text
