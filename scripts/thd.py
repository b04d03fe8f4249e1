"""Total harmonic distortion of a sine record written by ngspice's wrdata.

The record must hold a whole number of periods on a uniform time step, so the
spectrum is taken without a window and the fundamental and its harmonics each
fall on one bin. THD sums the harmonics 2 to 9 against the fundamental.
"""

import argparse
import math
import os
import sys

import numpy as np

HARMONICS = range(2, 10)
STEP_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-3
MINIMUM_POINTS_PER_PERIOD = 20


class RecordError(Exception):
    pass


def read_record(path):
    """Time and value columns of a wrdata file; a header line of names is allowed."""
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            if number == 1 and not rows:
                continue
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from error
        if len(values) < 2:
            raise RecordError(f"{path}:{number}: expected time and value")
        rows.append(values[:2])

    if not rows:
        raise RecordError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    return data[:, 0], data[:, 1]


def coherent_points(time, frequency):
    """Number of leading points that span a whole number of periods exactly."""
    if time.size < 3:
        raise RecordError("too few points")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError("time step is not uniform; linearize the record first")

    # A record from t0 to t0 + k T inclusive holds one point more than the k periods.
    for count in (time.size, time.size - 1):
        periods = count * step * frequency
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) <= PERIOD_TOLERANCE:
            return count, whole
    raise RecordError(f"record of {time.size * step * frequency:.4f} periods is not a whole number")


def harmonic_levels(time, value, frequency):
    """Fundamental amplitude and each harmonic's level in dBc."""
    count, periods = coherent_points(time, frequency)
    if count // periods < MINIMUM_POINTS_PER_PERIOD:
        raise RecordError(f"{count // periods} points a period, at least {MINIMUM_POINTS_PER_PERIOD} needed")
    if max(HARMONICS) * periods >= count // 2:
        raise RecordError("the ninth harmonic lies above the Nyquist frequency")

    samples = value[:count] - np.mean(value[:count])
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / count
    fundamental = spectrum[periods]
    if not fundamental > 0 or np.argmax(spectrum[1:]) + 1 != periods:
        raise RecordError("the fundamental is not the largest tone of the record")

    levels = {}
    for harmonic in HARMONICS:
        amplitude = max(spectrum[harmonic * periods], 1e-300)
        levels[harmonic] = 20 * math.log10(amplitude / fundamental)
    return fundamental, levels


def total_dbc(levels):
    power = sum(10 ** (level / 10) for level in levels.values())
    return 10 * math.log10(power)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", default="thd_wave.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--frequency", type=float, default=100e3, help="fundamental in Hz")
    parser.add_argument("--name", default="thd_dbc", help="name of the printed figure")
    arguments = parser.parse_args(argv)

    path = arguments.record
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        path = os.path.join(folder, path)

    try:
        if not arguments.frequency > 0:
            raise RecordError("the frequency must be positive")
        time, value = read_record(path)
        fundamental, levels = harmonic_levels(time, value, arguments.frequency)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    print(f"fundamental_v = {fundamental:.6g}")
    print(f"h2_dbc = {levels[2]:.2f}")
    print(f"h3_dbc = {levels[3]:.2f}")
    print(f"{arguments.name} = {total_dbc(levels):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
