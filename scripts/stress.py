#!/usr/bin/env python3
"""Largest terminal voltages of the switch and LNA devices under a stepped tone at the antenna."""

import re
import sys
from pathlib import Path

import numpy as np

import frontend
import measure

DECK = frontend.ROOT / "benches" / "stress.sp"
BLOCKS = ("lna_core", "antenna_switch")
CODES = (0, 16, 31)
RATING_V = 1.98
REPORT_DBM = -10.0
# The rating is judged on the channel and on the oxide against it. Gate-bulk and the
# junctions are printed only: an on device's gate rides a few mV above vdd on coupled RF
# while its inverted channel shields the bulk, and the drains swing above vdd by design.
RATED_PAIRS = ("gs", "gd", "ds")
PRINTED_PAIRS = ("gb", "db", "sb")
PAIRS = RATED_PAIRS + PRINTED_PAIRS
TERMINALS = "dgsb"
GROUND = ("0", "gnd")
STEP_NAMES = ("first_dbm", "steps", "step_ns", "start_ns")


# NETLISTS

def spice_lines(text):
    """Logical lines of a SPICE text, lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise measure.MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance(line):
    """Name, nodes and subcircuit of an x line."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3:
        raise measure.MeasureError(f"instance without nodes: '{line}'")
    return tokens[0], tokens[1:-1], tokens[-1]


def read_subcircuits(text):
    """Ports and instance lines of every .subckt in a netlist text."""
    subcircuits = {}
    current = None
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = subcircuits[tokens[1]] = {"ports": ports, "instances": []}
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current["instances"].append(instance(line))
    return subcircuits


def top_instances(text):
    """x lines of a deck outside any .subckt."""
    found = []
    inside = False
    for line in spice_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside and word.startswith("x"):
            found.append(instance(line))
    return found


def is_mosfet(model):
    return re.match(r"sky130_fd_pr__[np]fet_", model) is not None


def block_mosfets(top, subcircuits, blocks=BLOCKS):
    """Every MOSFET whose own subcircuit is one of blocks, with its terminals as top-level nodes.

    Returns (path, block, {d, g, s, b}) tuples; path is the device's hierarchical name.
    """
    found = []

    def walk(instances, prefix, mapping, owner):
        for name, nodes, model in instances:
            nets = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if is_mosfet(model):
                if owner in blocks:
                    if len(nets) != 4:
                        raise measure.MeasureError(f"{prefix}{name} has {len(nets)} terminals, not 4")
                    found.append((prefix + name, owner, dict(zip(TERMINALS, nets))))
                continue
            if model not in subcircuits:
                continue
            ports = subcircuits[model]["ports"]
            if len(ports) != len(nets):
                raise measure.MeasureError(f"{prefix}{name}: {len(nets)} nodes for the {len(ports)} ports of {model}")
            walk(subcircuits[model]["instances"], prefix + name + ".", dict(zip(ports, nets)), model)

    walk(top, "", {}, None)
    missing = [block for block in blocks if not any(owner == block for _, owner, _ in found)]
    if missing:
        raise measure.MeasureError("no MOSFET found in " + ", ".join(missing))
    return found


# WAVEFORMS

def read_raw(path):
    """Time and node voltages of an ngspice binary raw file of one real transient."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{path}: garbled header") from error
    if "complex" in fields.get("flags", "") or len(names) != count:
        raise measure.MeasureError(f"{path}: expected {count} real variables, found {len(names)}")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 2:
        raise measure.MeasureError(f"{path}: {values.size} values for {points} points of {count} variables")
    table = values.reshape(points, count)
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise measure.MeasureError(f"{path}: no time vector")
    return columns.pop("time"), columns


def node_voltage(columns, node, length):
    if node in GROUND:
        return np.zeros(length)
    if node not in columns:
        raise measure.MeasureError(f"node {node} not in the waveforms")
    return columns[node]


def step_peaks(time, columns, devices, steps):
    """Largest |V| of each pair of each device in each power step.

    steps lists (start, stop) times. Returns {(path, pair): array over steps}.
    """
    index = [np.nonzero((time >= start) & (time < stop))[0] for start, stop in steps]
    if any(len(points) < 2 for points in index):
        raise measure.MeasureError("a power step holds fewer than two time points")
    peaks = {}
    for path, _, terminals in devices:
        voltage = {terminal: node_voltage(columns, net, time.size) for terminal, net in terminals.items()}
        for pair in PAIRS:
            difference = np.abs(voltage[pair[0]] - voltage[pair[1]])
            peaks[(path, pair)] = np.array([difference[points].max() for points in index])
    return peaks


def worst(peaks, pairs, step):
    """Largest peak over the devices for the given pairs at one step: (volts, path, pair)."""
    best = max(((value[step], path, pair) for (path, pair), value in peaks.items() if pair in pairs),
               default=None)
    if best is None:
        raise measure.MeasureError("no device pair to judge")
    return best


def safe_input_dbm(powers, peaks, pairs=RATED_PAIRS, rating=RATING_V):
    """Highest step power up to which every listed pair of every device stays within the rating.

    Returns None when the first step is already over it.
    """
    powers = np.asarray(powers, dtype=float)
    if powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise measure.MeasureError("need two or more steps of rising power")
    over = np.zeros(powers.size, dtype=bool)
    for (_, pair), value in peaks.items():
        if pair in pairs:
            if value.size != powers.size:
                raise measure.MeasureError("peaks and powers differ in length")
            over |= value > rating
    if not over.any():
        return float(powers[-1])
    first = int(np.argmax(over))
    return None if first == 0 else float(powers[first - 1])


# RUN

def deck_text(corner):
    """The plain deck behind the models, the netlist signoff hands over and the kit buffers."""
    kit = frontend.write_kit_cells(corner.directory)
    body = DECK.read_text().replace("$ROOT", str(frontend.ROOT))
    title, _, rest = body.partition("\n")
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n.include {kit}\n"
            f".param vdd={corner.vdd}\n{rest}")


def main():
    corner = frontend.Corner()
    text = deck_text(corner)
    log = frontend.run(text, "stress", corner.directory)
    plan = measure.read_figures(log, list(STEP_NAMES))
    count = int(plan["steps"])
    powers = plan["first_dbm"] + np.arange(count)
    starts = (plan["start_ns"] + plan["step_ns"] * np.arange(count)) * 1e-9
    steps = list(zip(starts, starts + plan["step_ns"] * 1e-9))
    report = int(np.argmin(np.abs(powers - REPORT_DBM)))
    if abs(powers[report] - REPORT_DBM) > 1e-6:
        raise measure.MeasureError(f"no step at {REPORT_DBM} dBm")

    subcircuits = {}
    for source in (corner.netlist.read_text(), (frontend.ROOT / "cells" / "rx_frontend.spice").read_text(), text):
        subcircuits.update(read_subcircuits(source))
    devices = block_mosfets(top_instances(text), subcircuits)

    results = {}
    for code in CODES:
        raw = corner.directory / f"stress_code{code}.raw"
        time, columns = read_raw(raw)
        raw.unlink()    # over 100 MB a code
        peaks = step_peaks(time, columns, devices, steps)
        safe = safe_input_dbm(powers, peaks)
        beyond = 0 if safe is None else int(np.searchsorted(powers, safe)) + 1
        results[code] = {
            "pairs": {pair: worst(peaks, (pair,), report) for pair in PAIRS},
            "rated": worst(peaks, RATED_PAIRS, report),
            "safe": safe,
            "beyond": worst(peaks, RATED_PAIRS, beyond) + (powers[beyond],) if beyond < count else None,
        }

    print(f"devices = {len(devices)}")
    for code, result in results.items():
        value, path, pair = result["rated"]
        safe = result["safe"]
        print(f"stress_code{code}_v = {value:.4f}")
        print(f"safe_input_code{code}_dbm = {safe if safe is not None else powers[0] - 1:.0f}")
        print(f"code {code}: worst pair at {REPORT_DBM:.0f} dBm is v{pair} of {path}")
        if result["beyond"]:
            value, path, pair, power = result["beyond"]
            print(f"code {code}: first over the rating at {power:.0f} dBm is v{pair} of {path}, {value:.3f} V")
    code = max(CODES, key=lambda code: results[code]["rated"][0])
    for pair in PAIRS:
        value, path, _ = max((results[code]["pairs"][pair] for code in CODES), key=lambda item: item[0])
        print(f"v{pair}_max_v = {value:.4f}")
        print(f"v{pair} largest on {path}")
    value, path, pair = results[code]["rated"]
    print(f"worst_code = {code}")
    print(f"worst: v{pair} of {path} at code {code}")
    print(f"stress_max_v = {value:.4f}")
    safe = [results[code]["safe"] for code in CODES]
    print(f"safe_input_dbm = {min(s if s is not None else powers[0] - 1 for s in safe):.0f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
