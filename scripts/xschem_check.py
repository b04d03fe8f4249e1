"""Netlist each cell's xschem schematic and compare it with the cell's SPICE subcircuit."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = [
    "diode_up", "diode_down", "secondary", "sense_tap", "force_tap", "rail_clamp",
    "level_shifter", "vddl_detector", "mode_decode", "pad_level", "channel",
    "test_switch", "pad_core", "budpadguard",
]

# values a device takes when the line leaves them out
DEFAULTS = {"m": "1"}
MODEL_DEFAULTS = {
    "sg13_hv_nmos": {"ng": "1"},
    "sg13_hv_pmos": {"ng": "1"},
    "sg13_lv_nmos": {"ng": "1"},
    "sg13_lv_pmos": {"ng": "1"},
    "rppd": {"b": "0"},
    "rhigh": {"b": "0"},
    "rsil": {"b": "0"},
}

# terminal counts by element letter; x takes every word before its subcircuit name
TERMINALS = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}

# xschem's own banner lines; anything else it prints fails the cell
# a first run with an empty HOME also creates ~/.xschem and says so
XSCHEM_CHATTER = ("Using run time directory", "Sourcing ", "Created ")

XSCHEM_TIMEOUT = 300

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$")


class CheckError(Exception):
    pass


class Device:
    def __init__(self, name, nets, model, value, params, where):
        self.name = name
        self.kind = name[0]
        self.nets = nets
        self.model = model
        self.value = value
        self.params = params
        self.where = where


class Cell:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.devices = {}
        self.includes = []
        self.where = where


def logical_lines(path):
    """Lines of a deck with continuations joined and comments dropped, with their line numbers."""
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    lines = []
    for number, text in enumerate(raw, 1):
        text = re.split(r";|\s\$\s", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + text[1:]
            continue
        lines.append([number, text])
    return lines


def words(text):
    """Split on blanks outside braces and quotes; name = value becomes one word."""
    text = re.sub(r"\s*=\s*", "=", text)
    result, current, depth, quoted = [], "", 0, False
    for char in text:
        if char == '"':
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise CheckError(f"unbalanced braces or quotes in: {text}")
    if current:
        result.append(current)
    return result


def parse_device(tokens, where):
    name = tokens[0].lower()
    positional = [token.lower() for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    kind = name[0]
    model = value = None
    if kind == "x":
        if len(positional) < 2:
            raise CheckError(f"{where}: subcircuit instance without terminals: {name}")
        nets, model = positional[:-1], positional[-1]
    elif kind in TERMINALS:
        count = TERMINALS[kind]
        if len(positional) < count + 1:
            raise CheckError(f"{where}: {name} has too few words")
        nets = positional[:count]
        rest = [token for token in tokens[1:] if "=" not in token][count:]
        if kind == "m":
            model = rest[0].lower()
            extra = rest[1:]
        elif kind == "d":
            model = rest[0].lower()
            if len(rest) > 1:
                params.setdefault("area", rest[1])
            extra = rest[2:]
        else:
            value = rest[0]
            extra = rest[1:]
        if extra:
            raise CheckError(f"{where}: unparsed words on {name}: {' '.join(extra)}")
    else:
        raise CheckError(f"{where}: unparsed line: {' '.join(tokens)}")
    return Device(name, nets, model, value, params, where)


def parse(path):
    """Every subcircuit in a deck, by lower-case name, and the includes outside them."""
    cells = {}
    outside = []
    current = None
    base = os.path.dirname(os.path.abspath(path))
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = words(text)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Cell(tokens[1].lower(), ports, where)
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{where}: .ends outside a subcircuit")
            cells[current.name] = current
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            if len(tokens) < 2:
                raise CheckError(f"{where}: {keyword} without a file")
            target = os.path.normpath(os.path.join(base, tokens[1].strip("\"'")))
            (current.includes if current else outside).append(target)
        elif keyword == ".end" and current is None:
            pass
        elif keyword.startswith("."):
            raise CheckError(f"{where}: unparsed line: {text}")
        else:
            if current is None:
                raise CheckError(f"{where}: element outside a subcircuit: {text}")
            device = parse_device(tokens, where)
            if device.name in current.devices:
                raise CheckError(f"{where}: {device.name} appears twice in {current.name}")
            current.devices[device.name] = device
    if current is not None:
        raise CheckError(f"{path}: {current.name} has no .ends")
    return cells, outside


def normal(text):
    """A value as a number where it is one, else as text without blanks or outer braces."""
    text = text.strip().lower()
    match = NUMBER.match(text)
    if match:
        return float(match.group(1)) * SCALE[match.group(2)]
    text = re.sub(r"\s+", "", text)
    while len(text) > 1 and text[0] + text[-1] in ("{}", "''", '""'):
        text = text[1:-1]
    return text


def same_value(first, second):
    first, second = normal(first), normal(second)
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-30)
    return first == second


def sizes(device):
    values = dict(DEFAULTS)
    values.update(MODEL_DEFAULTS.get(device.model or "", {}))
    values.update(device.params)
    return values


def compare(reference, schematic, reference_includes=(), schematic_includes=()):
    """Differences between a SPICE cell and a schematic's netlist of it, as text lines."""
    differences = []
    ref_ports = [port.lower() for port in reference.ports]
    sch_ports = [port.lower() for port in schematic.ports]
    if len(ref_ports) != len(sch_ports):
        differences.append(f"ports: {len(ref_ports)} in the SPICE cell, {len(sch_ports)} in the schematic")
    for index, (ref_port, sch_port) in enumerate(zip(ref_ports, sch_ports), 1):
        if ref_port != sch_port:
            differences.append(f"port {index}: {ref_port} in the SPICE cell, {sch_port} in the schematic")

    for path in sorted(set(reference_includes) - set(schematic_includes)):
        differences.append(f"include {path}: in the SPICE cell, not in the schematic")
    for path in sorted(set(schematic_includes) - set(reference_includes)):
        differences.append(f"include {path}: in the schematic, not in the SPICE cell")

    for name in reference.devices:
        if name not in schematic.devices:
            differences.append(f"{name}: in the SPICE cell, not in the schematic")
    for name in schematic.devices:
        if name not in reference.devices:
            differences.append(f"{name}: in the schematic, not in the SPICE cell")
    pairs = [(reference.devices[name], schematic.devices[name])
             for name in reference.devices if name in schematic.devices]

    # ports map by position, inner nets by name, the rest through the devices
    forward = dict(zip(ref_ports, sch_ports))
    backward = {sch: ref for ref, sch in forward.items()}
    ref_inner = {net for ref, _ in pairs for net in ref.nets} - set(ref_ports)
    sch_inner = {net for _, sch in pairs for net in sch.nets} - set(sch_ports)
    for net in ref_inner & sch_inner:
        forward[net] = net
        backward[net] = net

    for ref, sch in pairs:
        if ref.kind != sch.kind:
            differences.append(f"{ref.name}: element {ref.kind} in the SPICE cell, {sch.kind} in the schematic")
            continue
        if ref.model != sch.model:
            differences.append(f"{ref.name}: model {ref.model} in the SPICE cell, {sch.model} in the schematic")
        if ref.value is not None or sch.value is not None:
            if ref.value is None or sch.value is None or not same_value(ref.value, sch.value):
                differences.append(f"{ref.name}: value {ref.value} in the SPICE cell, {sch.value} in the schematic")
        ref_sizes, sch_sizes = sizes(ref), sizes(sch)
        for key in sorted(set(ref_sizes) | set(sch_sizes)):
            first, second = ref_sizes.get(key), sch_sizes.get(key)
            if first is None or second is None or not same_value(first, second):
                differences.append(f"{ref.name}: {key} {first} in the SPICE cell, {second} in the schematic")
        if len(ref.nets) != len(sch.nets):
            differences.append(f"{ref.name}: {len(ref.nets)} terminals in the SPICE cell, "
                               f"{len(sch.nets)} in the schematic")
            continue
        for index, (ref_net, sch_net) in enumerate(zip(ref.nets, sch.nets), 1):
            if ref_net not in forward and sch_net not in backward:
                forward[ref_net] = sch_net
                backward[sch_net] = ref_net
            elif forward.get(ref_net) != sch_net:
                expected = forward.get(ref_net)
                note = f", where {expected} was expected" if expected not in (None, ref_net) else ""
                differences.append(f"{ref.name} terminal {index}: {ref_net} in the SPICE cell, "
                                   f"{sch_net} in the schematic{note}")
    return differences


def load_cell(path, name):
    cells, outside = parse(path)
    if name not in cells:
        raise CheckError(f"{path} has no subcircuit {name}")
    cell = cells[name]
    return cell, outside + cell.includes


def check_files(name, spice, netlist, hierarchy=None):
    """Differences between the subcircuit name in two decks.

    An include into the hierarchy folder (another SPICE cell) is left out, since the
    schematic places that cell as a symbol instead.
    """
    reference, reference_includes = load_cell(spice, name.lower())
    schematic, schematic_includes = load_cell(netlist, name.lower())
    if hierarchy is not None:
        folder = os.path.abspath(hierarchy)
        reference_includes = [path for path in reference_includes if os.path.dirname(path) != folder]
    return compare(reference, schematic, reference_includes, schematic_includes)


def run_xschem(name, schematics, out, rcfile):
    """Netlist one schematic into out and return the netlist's path."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise CheckError("xschem not found on PATH")
    schematic = os.path.join(schematics, name + ".sch")
    for path in (schematic, os.path.join(schematics, name + ".sym"), rcfile):
        if not os.path.isfile(path):
            raise CheckError(f"missing {path}")
    os.makedirs(out, exist_ok=True)
    netlist = os.path.join(out, name + ".spice")
    if os.path.exists(netlist):
        os.remove(netlist)

    # xschem exits 0 with a symbol it cannot find, leaving the instance out of the netlist,
    # and with a malformed file, so its messages and the netlist's comments are read too
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", os.path.abspath(rcfile),
               "-o", os.path.abspath(out), "-N", name + ".spice", os.path.abspath(schematic)]
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"xschem did not finish {schematic} in {XSCHEM_TIMEOUT} s") from error
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.strip() and not line.startswith(XSCHEM_CHATTER)]
    if result.returncode != 0 or messages:
        detail = "; ".join(messages[:5]) or f"exit status {result.returncode}"
        raise CheckError(f"xschem could not netlist {schematic}: {detail}")
    if not os.path.isfile(netlist):
        raise CheckError(f"xschem wrote no netlist for {schematic}")
    with open(netlist, encoding="utf-8") as handle:
        missing = [line.strip() for line in handle if "IS MISSING" in line]
    if missing:
        raise CheckError(f"{netlist}: {'; '.join(missing)}")
    return netlist


def check_cell(name, cells_dir, schematics, out, rcfile):
    spice = os.path.join(cells_dir, name + ".spice")
    if not os.path.isfile(spice):
        raise CheckError(f"missing SPICE cell {spice}")
    netlist = run_xschem(name, schematics, out, rcfile)
    return check_files(name, spice, netlist, hierarchy=cells_dir)


def kit_symbols():
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2", "libs.tech", "xschem", "sg13g2_pr")
    if not os.path.isdir(kit):
        raise CheckError(f"missing the kit's xschem symbols at {kit}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to check, every cell if none")
    parser.add_argument("--cells-dir", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--schematics", default=os.path.join(ROOT, "xschem"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "xschem"))
    parser.add_argument("--rcfile", default=os.path.join(ROOT, "xschem", "xschemrc"))
    parser.add_argument("--compare", nargs=2, metavar=("SPICE", "NETLIST"),
                        help="compare one cell in two decks without running xschem")
    args = parser.parse_args(argv)

    names = args.cells or CELLS
    if args.compare and len(names) != 1:
        parser.error("--compare takes exactly one cell")
    failed = 0
    for name in names:
        try:
            if args.compare:
                differences = check_files(name, *args.compare)
            else:
                kit_symbols()
                differences = check_cell(name, args.cells_dir, args.schematics, args.out, args.rcfile)
        except CheckError as error:
            differences = [str(error)]
        for line in differences:
            print(f"{name}: {line}")
        if differences:
            failed += 1
        else:
            print(f"{name}: matches")
    print(f"{failed} of {len(names)} cells differ" if failed else f"all {len(names)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
