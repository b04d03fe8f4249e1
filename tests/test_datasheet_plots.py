import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402


def test_switch_rv_columns(tmp_path):
    path = tmp_path / "switch_rv.txt"
    rows = ["%g %g %g %g %g %g %g %g" % (k, 0.2 + k, k, 300 + k, k, 150 + k, k, 150) for k in range(3)]
    path.write_text("\n".join(rows) + "\n")
    level, channel, first, second = datasheet_plots.read_switch_rv(path)
    assert list(level) == [0.2, 1.2, 2.2]
    assert list(channel) == [300, 301, 302]
    assert list(first) == [150, 151, 152]
    assert list(second) == [150, 150, 150]


def test_switch_rv_short_file_fails(tmp_path):
    path = tmp_path / "switch_rv.txt"
    path.write_text("0 0.2 0 300\n")
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.read_switch_rv(path)


def test_pad_cv_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\ncv 0.2 0.96\npoints = 3\ncv 1.65 1.05\ncv 3.0 1.03\n")
    levels, capacitances = datasheet_plots.read_pad_cv(path)
    assert list(levels) == [0.2, 1.65, 3.0]
    assert list(capacitances) == [0.96, 1.05, 1.03]


@pytest.mark.parametrize("text", [
    "cv 0.2 0.96\ncv 1.65 1.05\ncv 3.0 1.05\n",      # a failed point kept its neighbour's value
    "cv 0.2 0.96\ncv 1.65\ncv 3.0 1.03\n",           # garbled
    "cv 0.2 0.96\ncv 1.65 1.05\n",                   # too few
    "cv 1.65 1.05\ncv 0.2 0.96\ncv 3.0 1.03\n",      # out of order
])
def test_pad_cv_bad_logs_fail(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.read_pad_cv(path)


def test_pad_cv_missing_log_fails(tmp_path):
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.read_pad_cv(tmp_path / "none.log")


def test_spectrum_places_a_known_third_harmonic():
    frequency = 100e3
    time = np.arange(2000) * 10e-9                      # two periods, 1000 points each
    value = np.sin(2 * math.pi * frequency * time) + 1e-3 * np.sin(2 * math.pi * 3 * frequency * time)
    frequencies, levels = datasheet_plots.spectrum_dbc(time, value, frequency)
    third = np.argmin(abs(frequencies - 3 * frequency))
    second = np.argmin(abs(frequencies - 2 * frequency))
    assert frequencies[third] == pytest.approx(300e3)
    assert levels[third] == pytest.approx(-60.0, abs=0.01)
    assert levels[second] < -150


def test_spectrum_of_noise_without_its_tone_fails():
    time = np.arange(2000) * 10e-9
    value = np.sin(2 * math.pi * 300e3 * time)          # the 100 kHz fundamental is absent
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.spectrum_dbc(time, value, 100e3)


def test_model_nd_waveforms(tmp_path):
    (tmp_path / "nd_model.csv").write_text("time_s,pad_v,current_a\n1e-10,-0.1,0\n2e-10,-0.5,0\n3e-10,-1.5,0\n")
    (tmp_path / "nd_transistors.txt").write_text("1e-10 -0.2 1e-10 0\n2e-10 -0.6 2e-10 0\n3e-10 -1.4 3e-10 0\n")
    model_time, model_pad, transistor_time, transistor_pad = datasheet_plots.read_model_nd(tmp_path)
    assert list(model_pad) == [-0.1, -0.5, -1.5]
    assert list(transistor_pad) == [-0.2, -0.6, -1.4]
    assert transistor_time[2] == pytest.approx(3e-10)


def test_model_nd_wrong_columns_fail(tmp_path):
    (tmp_path / "nd_model.csv").write_text("time_s,current_a\n1e-10,0\n2e-10,0\n3e-10,0\n")
    (tmp_path / "nd_transistors.txt").write_text("1e-10 -0.2\n2e-10 -0.6\n3e-10 -1.4\n")
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.read_model_nd(tmp_path)


def test_model_nd_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.CurveError):
        datasheet_plots.read_model_nd(tmp_path)
