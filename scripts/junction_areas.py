"""Extracted netlist of a gated-junction cell with its junction areas as drawn.

Magic extracts a transistor whose source and drain are one net with that net's whole
diffusion on the first finger and none on the others, and the kit's sg13_hv subcircuits
replace a zero area with their own small default. Each such finger here gets its share of
the schematic's area and perimeter, which describe the drawn stripes; every other line of
the extraction is kept as it is.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION_KEYS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of an X line of a MOS device, else None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 5 or positional[-1] not in MOS_MODELS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    return words[0], positional[:-1], positional[-1], params


def schematic_devices(path, cell, instance=None):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    devices = []
    inside = False
    for line in joined_lines(text):
        head = line.split()[:2]
        if len(head) == 2 and head[0].lower() == ".subckt":
            inside = head[1] == cell
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside:
            device = parse_device(line)
            if device:
                devices.append(device + (instance,))
    if not devices:
        raise NetlistError(f"{path} has no MOS device in subcircuit {cell}")
    return devices


def finger_share(device):
    """Model, width, length, junction figures and instance of one finger of a schematic device."""
    _, nodes, model, params, instance = device
    fingers = int(value(params.get("ng", "1")))
    try:
        share = {key: value(params[key]) / fingers for key in JUNCTION_KEYS}
        width = value(params["w"]) / fingers
        length = value(params["l"])
    except KeyError as error:
        raise NetlistError(f"schematic device {device[0]} has no {error.args[0]}") from error
    return model, width, length, share, instance


def net(node):
    """An extraction with resistance names a net's pieces NET__*."""
    return node.split("__")[0]


def fix(extracted_text, devices):
    shares = [finger_share(device) for device in devices if device[1][0] == device[1][2]]
    out = []
    fixed = 0
    for line in joined_lines(extracted_text):
        device = parse_device(line)
        if device is None or net(device[1][0]) != net(device[1][2]):
            out.append(line)
            continue
        _, nodes, model, params = device
        width, length = value(params["w"]), value(params["l"])
        # in a flat assembly a leaf's inner nets, the gate among them, carry its instance name
        match = [share for share_model, share_width, share_length, share, instance in shares
                 if share_model == model and abs(share_width - width) <= 0.01 * width
                 and abs(share_length - length) <= 0.01 * length
                 and (instance is None or nodes[1].startswith(instance + "_"))]
        if not match:
            raise NetlistError(f"no schematic device with source on drain fits {line.split()[0]}")
        if any(share != match[0] for share in match[1:]):
            raise NetlistError(f"schematic devices of other areas fit {line.split()[0]} alike")
        for key, figure in match[0].items():
            unit = "p" if key in ("as", "ad") else "u"
            line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={figure / SCALE[unit]:.6g}{unit}", line)
            if count != 1:
                raise NetlistError(f"{line.split()[0]} has {count} '{key}=' entries")
        out.append(line)
        fixed += 1
    if fixed == 0:
        raise NetlistError("no extracted device has its source on its drain")
    return "\n".join(out) + "\n", fixed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("--schematic", nargs=2, action="append", required=True,
                        metavar=("FILE", "CELL"), help="a subcircuit whose devices the extraction holds")
    parser.add_argument("--instance", action="append", default=[], metavar="CELL=NAME",
                        help="in a flat assembly, the instance name of a leaf")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.extracted, encoding="utf-8") as handle:
            extracted = handle.read()
        instances = dict(entry.split("=", 1) for entry in args.instance)
        devices = [device for path, cell in args.schematic
                   for device in schematic_devices(path, cell, instances.get(cell))]
        text, fixed = fix(extracted, devices)
    except (OSError, NetlistError) as error:
        print(f"junction_areas: {error}", file=sys.stderr)
        return 1
    cells = ", ".join(cell for _, cell in args.schematic)
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(f"* Magic's extraction with drawn junction areas from {cells}, written by "
                     "scripts/junction_areas.py\n")
        handle.write(text)
    print(f"{args.out}: {fixed} fingers with source on drain")
    return 0


if __name__ == "__main__":
    sys.exit(main())
