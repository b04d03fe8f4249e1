import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import thd  # noqa: E402

FREQUENCY = 100e3
PERIODS = 6
STEP = 10e-9


def record(path, harmonics=(), points=None, frequency=FREQUENCY, offset=1.65, amplitude=1.45,
           endpoint=True):
    count = int(round(PERIODS / frequency / STEP)) + (1 if endpoint else 0)
    if points is not None:
        count = points
    time = 20e-6 + STEP * np.arange(count)
    phase = 2 * np.pi * frequency * time
    value = offset + amplitude * np.sin(phase)
    for order, level_dbc, shift in harmonics:
        value += amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase + shift)
    np.savetxt(path, np.column_stack([time, value]), fmt="%.15e")
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def run(path, capsys, *extra):
    status = thd.main([str(path), *extra])
    return status, figures(capsys.readouterr().out)


@pytest.mark.parametrize("level", [-60.0, -80.0])
def test_known_third_harmonic(tmp_path, capsys, level):
    status, found = run(record(tmp_path / "wave.txt", [(3, level, 0.0)]), capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(level, abs=0.5)
    assert found["h3_dbc"] == pytest.approx(level, abs=0.5)
    assert found["fundamental_v"] == pytest.approx(1.45, rel=1e-3)


def test_second_and_third_add_in_power(tmp_path, capsys):
    status, found = run(record(tmp_path / "wave.txt", [(2, -66.0, 0.3), (3, -66.0, 1.1)]), capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(-66.0 + 10 * np.log10(2), abs=0.1)
    assert found["h2_dbc"] == pytest.approx(-66.0, abs=0.1)


def test_ninth_harmonic_counts_and_tenth_does_not(tmp_path, capsys):
    status, found = run(record(tmp_path / "wave.txt", [(9, -70.0, 0.0), (10, -50.0, 0.0)]), capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(-70.0, abs=0.1)


def test_pure_sine_reads_below_floor(tmp_path, capsys):
    status, found = run(record(tmp_path / "wave.txt"), capsys)
    assert status == 0
    assert found["thd_dbc"] < -120


@pytest.mark.parametrize("shift", [np.pi / 2, np.pi, -np.pi / 3])
def test_harmonic_phase_and_sign_do_not_matter(tmp_path, capsys, shift):
    status, found = run(record(tmp_path / "wave.txt", [(3, -60.0, shift)]), capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_record_without_endpoint(tmp_path, capsys):
    status, found = run(record(tmp_path / "wave.txt", [(3, -80.0, 0.0)], endpoint=False), capsys)
    assert status == 0
    assert found["thd_dbc"] == pytest.approx(-80.0, abs=0.5)


def test_figure_name(tmp_path, capsys):
    status, found = run(record(tmp_path / "wave.txt"), capsys, "--name", "thd_floor_dbc")
    assert status == 0
    assert "thd_floor_dbc" in found and "thd_dbc" not in found


def test_missing_file_fails(tmp_path, capsys):
    assert thd.main([str(tmp_path / "absent.txt")]) != 0


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text("")
    assert thd.main([str(tmp_path / "wave.txt")]) != 0


def test_garbled_file_fails(tmp_path, capsys):
    path = record(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[300] = "1.0e-05 nonsense"
    path.write_text("\n".join(lines) + "\n")
    assert thd.main([str(path)]) != 0


def test_truncated_record_fails(tmp_path, capsys):
    path = record(tmp_path / "wave.txt", points=4321)
    assert thd.main([str(path)]) != 0


def test_uneven_step_fails(tmp_path, capsys):
    path = record(tmp_path / "wave.txt")
    data = np.loadtxt(path)
    data[100:, 0] += STEP / 3
    np.savetxt(path, data)
    assert thd.main([str(path)]) != 0


def test_wrong_frequency_fails(tmp_path, capsys):
    path = record(tmp_path / "wave.txt", frequency=150e3)
    assert thd.main([str(path)]) != 0


def test_command_line_exit_status(tmp_path):
    script = os.path.join(SCRIPTS, "thd.py")
    good = record(tmp_path / "wave.txt", [(3, -60.0, 0.0)])
    result = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["thd_dbc"] == pytest.approx(-60.0, abs=0.5)
    result = subprocess.run([sys.executable, script, str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "thd_dbc" not in result.stdout


def test_reads_from_signoff_folder(tmp_path):
    record(tmp_path / "thd_wave.txt", [(3, -70.0, 0.0)])
    script = os.path.join(SCRIPTS, "thd.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            env=environment, cwd=os.path.dirname(SCRIPTS))
    assert result.returncode == 0
    assert figures(result.stdout)["thd_dbc"] == pytest.approx(-70.0, abs=0.5)
