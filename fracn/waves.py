"""Readers for what the benches write: wrdata tables and ngspice's event VCD."""

import numpy as np

from .measure import MeasureError


def read_table(path, columns):
    """wrdata output written with wr_singlescale: time then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: expected time and {len(columns)} columns, found {data.shape}")
    # ngspice can write one time point twice at a breakpoint; keep the later one
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    data = data[np.append(step > 0, True)]
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, index + 1]
    return table


def read_vcd_edges(path, signal, rising=True):
    """Times in seconds of one signal's rising (or falling) edges in a VCD file."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    scale = None
    code = None
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    body = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["$timescale"]:
            text = "".join(words[1:-1]) if words[-1] == "$end" else "".join(words[1:])
            number = "".join(ch for ch in text if ch.isdigit()) or "1"
            unit = text[len(number):]
            if unit not in units:
                raise MeasureError(f"{path}: unknown timescale {text}")
            scale = float(number) * units[unit]
        if words[:2] == ["$var", "wire"] and len(words) >= 5 and words[4] == signal:
            code = words[3]
        if words[:1] == ["$enddefinitions"]:
            body = index + 1
            break
    if scale is None or code is None or body == 0:
        raise MeasureError(f"{path}: no timescale, no signal {signal} or no definitions")
    edges = []
    now = 0
    level = None
    want = "1" if rising else "0"
    for line in lines[body:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
            continue
        value, ident = line[0], line[1:]
        if ident != code:
            continue
        if value not in "01xzXZ":
            raise MeasureError(f"{path}: unparsed line {line}")
        if value == want and level is not None and level != want:
            edges.append(now * scale)
        level = value
    return np.asarray(edges)
