"""Reader for ngspice raw files (binary or ascii, real data)."""

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return a dict of vector name (lower case) to numpy array."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error
    width = len(names)

    if mode == "binary":
        usable = (len(blob) - position) // 8 * 8
        data = np.frombuffer(blob[position:position + usable], dtype="<f8")
        if data.size < points * width or points == 0:
            raise RawError(f"{path}: {data.size} values for {points} x {width}")
        data = data[: points * width].reshape(points, width)
    else:
        tokens = blob[position:].decode("latin-1").split()
        values = []
        index = 0
        try:
            for _ in range(points):
                index += 1  # point number
                values.append([float(tokens[index + k]) for k in range(width)])
                index += width
        except (IndexError, ValueError) as error:
            raise RawError(f"{path}: garbled ascii data") from error
        data = np.array(values)
        if data.shape != (points, width) or points == 0:
            raise RawError(f"{path}: short ascii data")

    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: data[:, column] for column, name in enumerate(names)}
