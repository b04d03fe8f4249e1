"""Largest voltage across any MOS device during a discharge run.

Reads the expanded netlist that ngspice writes with `listing e` and the run's raw file,
and prints stress_v for every MOS device but the primaries, and primary_oxide_v and
primary_junction_v for the primaries, which are judged against their oxide and
junction limits instead. Each --group NAME=REGEX adds NAME_stress_v, the largest
voltage across the devices whose path matches.
"""

import argparse
import itertools
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_raw import RawError, read_raw  # noqa: E402

DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
TERMINALS = ("d", "g", "s", "b")


class StressError(Exception):
    pass


def read_devices(path):
    """MOS instances of an ngspice expanded listing: name, kind and d g s b nodes."""
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    devices = []
    for line in lines:
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        instance, drain, gate, source, bulk, model = match.groups()
        model = model.lower()
        if "nmos" in model:
            kind = "n"
        elif "pmos" in model:
            kind = "p"
        else:
            continue
        name = re.sub(r"\.n[^.]*$", "", instance[2:])
        devices.append({"name": name, "kind": kind,
                        "nodes": dict(zip(TERMINALS, (drain, gate, source, bulk)))})
    if not devices:
        raise StressError(f"{path}: no MOS device found")
    return devices


def node_voltage(vectors, node, length):
    if node == "0" or node.lower() == "gnd":
        return np.zeros(length)
    key = f"v({node.lower()})"
    if key not in vectors:
        raise StressError(f"node {node} is not in the raw file")
    return vectors[key]


def device_stress(device, vectors, time):
    """Largest |V(a) - V(b)| over every terminal pair, with the pair and the time."""
    volts = {t: node_voltage(vectors, n, len(time)) for t, n in device["nodes"].items()}
    best = (-1.0, "", 0.0)
    for first, second in itertools.combinations(TERMINALS, 2):
        difference = np.abs(volts[first] - volts[second])
        index = int(np.argmax(difference))
        if difference[index] > best[0]:
            best = (float(difference[index]), f"{first}-{second}", float(time[index]))
    return best


def primary_stress(device, vectors, time):
    """Gate oxide voltage and junction reverse bias of a gated junction."""
    volts = {t: node_voltage(vectors, n, len(time)) for t, n in device["nodes"].items()}
    oxide = max(np.max(np.abs(volts["g"] - volts["d"])), np.max(np.abs(volts["g"] - volts["s"])))
    sign = 1.0 if device["kind"] == "n" else -1.0
    reverse = max(np.max(sign * (volts["d"] - volts["b"])), np.max(sign * (volts["s"] - volts["b"])))
    return float(oxide), float(reverse)


def parse_group(text):
    name, sep, pattern = text.partition("=")
    if not sep or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not pattern:
        raise StressError(f"group '{text}' is not NAME=REGEX")
    try:
        return name, re.compile(pattern)
    except re.error as error:
        raise StressError(f"group {name}: {error}") from error


def group_stress(devices, vectors, time, groups):
    """Worst device of each group: name to (value, device, pair, time)."""
    found = {}
    for name, pattern in groups:
        worst = None
        for device in devices:
            if not pattern.search(device["name"]):
                continue
            value, pair, when = device_stress(device, vectors, time)
            if worst is None or value > worst[0]:
                worst = (value, device["name"], pair, when)
        if worst is None:
            raise StressError(f"group {name}: no device matches {pattern.pattern}")
        found[name] = worst
    return found


def evaluate(devices, vectors, primary_pattern):
    if "time" not in vectors:
        raise StressError("the raw file has no time vector")
    time = vectors["time"]
    pattern = re.compile(primary_pattern) if primary_pattern else None
    worst = (-1.0, "", "", 0.0)
    oxide = junction = None
    for device in devices:
        if pattern and pattern.search(device["name"]):
            device_oxide, device_junction = primary_stress(device, vectors, time)
            oxide = device_oxide if oxide is None else max(oxide, device_oxide)
            junction = device_junction if junction is None else max(junction, device_junction)
            continue
        value, pair, when = device_stress(device, vectors, time)
        if value > worst[0]:
            worst = (value, device["name"], pair, when)
    if worst[0] < 0:
        raise StressError("no device is left once the primaries are set apart")
    if pattern and oxide is None:
        raise StressError(f"no primary matches {primary_pattern}")
    return worst, oxide, junction


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--listing", default=os.path.join(folder, "devices.lst"))
    parser.add_argument("--raw", default=os.path.join(folder, "discharge.raw"))
    parser.add_argument("--primary", default=r"\.x(up|down)\.",
                        help="regular expression on the device path that marks a primary")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="also print NAME_stress_v over the devices whose path matches")
    parser.add_argument("--nodes", action="store_true",
                        help="print the MOS terminal nodes as a save list for ngspice and stop")
    args = parser.parse_args(argv)
    if args.nodes:
        try:
            devices = read_devices(args.listing)
        except StressError as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        nodes = sorted({n for d in devices for n in d["nodes"].values() if n not in ("0", "gnd")})
        print(" ".join(f"v({node})" for node in nodes))
        return 0
    try:
        groups = [parse_group(text) for text in args.group]
        devices = read_devices(args.listing)
        vectors = read_raw(args.raw)
        worst, oxide, junction = evaluate(devices, vectors, args.primary)
        grouped = group_stress(devices, vectors, vectors["time"], groups)
    except (StressError, RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    value, name, pair, when = worst
    print(f"worst device {name} across {pair} at {when * 1e9:.3f} ns")
    print(f"{args.prefix}stress_v = {value:.4f}")
    for group, (value, name, pair, when) in grouped.items():
        print(f"worst {group} device {name} across {pair} at {when * 1e9:.3f} ns")
        print(f"{args.prefix}{group}_stress_v = {value:.4f}")
    if oxide is not None:
        print(f"{args.prefix}primary_oxide_v = {oxide:.4f}")
        print(f"{args.prefix}primary_junction_v = {junction:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
