"""Readers for ngspice output: binary raw files and wrdata tables."""

from pathlib import Path

import numpy as np


class SimulationDataError(Exception):
    """Simulator output that is missing, cut short or garbled."""


def read_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationDataError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationDataError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            reading_names = False
        key, _, value = line.partition(":")
        if key == "Variables":
            reading_names = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationDataError(f"{path}: header lacks its sizes") from error
    if "complex" in fields.get("Flags", ""):
        raise SimulationDataError(f"{path}: complex data, expected a transient")
    if len(names) != count or count < 2 or points < 2:
        raise SimulationDataError(f"{path}: {len(names)} names for {count} variables and {points} points")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise SimulationDataError(f"{path}: {len(body)} bytes of data, expected {expected}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimulationDataError(f"{path}: data holds nan or inf")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if np.any(np.diff(vectors[names[0]]) < 0):
        raise SimulationDataError(f"{path}: the scale is not monotonic")
    return vectors


def read_table(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationDataError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationDataError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise SimulationDataError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SimulationDataError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationDataError(f"{path}:{number}: not a number") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationDataError(f"{path}: data holds nan or inf")
    return {name: table[:, names.index(name)] for name in names}
