"""Curves of the datasheet: channel resistance, pad capacitance and the THD spectrum."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from thd import RecordError, coherent_points, read_record  # noqa: E402


class CurveError(Exception):
    pass


def read_switch_rv(path):
    """IN and the channel, S1 and S2 resistances from switch_rv's wrdata file (a scale column before each)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 8 or data.shape[0] < 3:
        raise CurveError(f"{path}: expected 8 columns and at least 3 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: values that are not finite")
    return data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def read_pad_cv(path):
    """Pad level and capacitance from the 'cv LEVEL PF' lines of pad_cv's log."""
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    points = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "cv":
            continue
        try:
            level, capacitance = float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise CurveError(f"{path}: garbled line {line!r}") from error
        points.append((level, capacitance))
    if len(points) < 3:
        raise CurveError(f"{path}: {len(points)} cv lines, at least 3 needed")
    levels = [level for level, _ in points]
    if levels != sorted(levels) or len(set(levels)) != len(levels):
        raise CurveError(f"{path}: levels not rising, so a failed point may have repeated its neighbour")
    capacitances = [capacitance for _, capacitance in points]
    if any(a == b for a, b in zip(capacitances, capacitances[1:])):
        raise CurveError(f"{path}: two neighbouring points read exactly alike, so a failed analysis kept its value")
    return np.array(levels), np.array(capacitances)


def read_model_nd(directory):
    """Pad voltage against time of the model (nd_model.csv) and the transistors (nd_transistors.txt)."""
    model_path = os.path.join(directory, "nd_model.csv")
    transistor_path = os.path.join(directory, "nd_transistors.txt")
    try:
        with open(model_path, encoding="utf-8") as handle:
            header = handle.readline().strip().split(",")
        model = np.loadtxt(model_path, delimiter=",", skiprows=1, ndmin=2)
        transistors = np.loadtxt(transistor_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read the model check's waveforms in {directory}: {error}") from error
    if header[:2] != ["time_s", "pad_v"] or model.shape[0] < 3 or transistors.shape[0] < 3 \
            or transistors.shape[1] < 2:
        raise CurveError(f"{directory}: not the model check's waveforms")
    if not (np.all(np.isfinite(model[:, :2])) and np.all(np.isfinite(transistors[:, :2]))):
        raise CurveError(f"{directory}: values that are not finite")
    return model[:, 0], model[:, 1], transistors[:, 0], transistors[:, 1]


def spectrum_dbc(time, value, frequency):
    """Frequencies and levels in dBc against the fundamental of a coherent record."""
    count, periods = coherent_points(time, frequency)
    samples = value[:count] - np.mean(value[:count])
    magnitude = np.abs(np.fft.rfft(samples)) * 2.0 / count
    fundamental = magnitude[periods]
    if not fundamental > 0 or np.argmax(magnitude[1:]) + 1 != periods:
        raise CurveError("the fundamental is not the largest tone of the record")
    step = (time[count - 1] - time[0]) / (count - 1)
    frequencies = np.arange(magnitude.size) / (count * step)
    return frequencies, 20 * np.log10(np.maximum(magnitude, 1e-300) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switch-rv", required=True, help="switch_rv.txt of a switch_rv run")
    parser.add_argument("--pad-cv", required=True, help="run.log of a pad_cv run")
    parser.add_argument("--thd", required=True, help="thd_wave.txt of a thd run")
    parser.add_argument("--model-nd", required=True, help="run folder of a model_check run")
    parser.add_argument("--label", required=True, help="the run, for the titles")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        level, channel, first, second = read_switch_rv(args.switch_rv)
        pad_level, capacitance = read_pad_cv(args.pad_cv)
        time, value = read_record(args.thd)
        frequencies, levels = spectrum_dbc(time, value, 100e3)
        model_time, model_pad, transistor_time, transistor_pad = read_model_nd(args.model_nd)
    except (CurveError, RecordError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def draw(name, title, xlabel, ylabel, curves, limit=None, xlim=None, ylim=None, width=1.5):
        figure, axes = plt.subplots(figsize=(5, 3.2))
        for x, y, style, label in curves:
            axes.plot(x, y, style, label=label, linewidth=width)
        if limit is not None:
            axes.axhline(limit, color="grey", linewidth=1)
        if xlim:
            axes.set_xlim(*xlim)
        if ylim:
            axes.set_ylim(*ylim)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(f"{title}, {args.label}", fontsize=9)
        axes.grid(alpha=0.3)
        if any(label for _, _, _, label in curves):
            axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(os.path.join(args.out, name), dpi=100)
        plt.close(figure)

    draw("channel_rv.png", "Channel on-resistance", "signal level (V)", "on-resistance (ohm)",
         [(level, channel, "-", "channel"), (level, first, "--", "S1"), (level, second, ":", "S2")])
    draw("pad_cv.png", "Pad capacitance, channel on, SAR in hold", "pad level (V)",
         "pad capacitance at 1 MHz (pF)", [(pad_level, capacitance, "o-", None)], limit=1.2, ylim=(0, 1.4))
    shown = (frequencies > 0) & (frequencies <= 1.05e6)
    draw("thd_spectrum.png", "Track-mode spectrum on the SAR capacitor, 100 kHz", "frequency (kHz)",
         "level (dBc)", [(frequencies[shown] / 1e3, levels[shown], "-", None)], limit=-70, ylim=(-160, 5), width=0.8)
    draw("model_nd.png", "ND discharge, -2 kV, model against transistors", "time (ns)", "pad voltage (V)",
         [(transistor_time * 1e9, transistor_pad, "-", "transistors, extracted core"),
          (model_time * 1e9, model_pad, "--", "real-number model")], xlim=(0, 200))
    print(f"datasheet_plots: channel_rv.png, pad_cv.png, thd_spectrum.png, model_nd.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
