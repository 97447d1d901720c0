#!/usr/bin/env python3
"""Parallel fingers of an extracted cell merged into one device each, for simulation."""

import argparse
import collections
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")    # written in this order


class NetlistError(Exception):
    pass


def split_device(line):
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"no single kit model in: {line.strip()}")
    index = models[0]
    params = {}
    for token in tokens[index + 1:]:
        if "=" not in token:
            raise NetlistError(f"unparsed parameter {token!r} in: {line.strip()}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return tokens[0], tokens[1:index], tokens[index], params


def is_mosfet(model):
    return "fet_" in model


def mosfet_key(nets, model, params):
    drain, gate, source, body = nets
    return (model, tuple(sorted((drain, source))), gate, body, params["l"], params["w"])


def schematic_names(path, cell):
    """Instance name of each schematic MOSFET, keyed by model, terminals and length."""
    names = collections.defaultdict(list)
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        name, nets, model, params = split_device(line)
        if is_mosfet(model):
            drain, gate, source, body = nets
            names[(model, tuple(sorted((drain, source))), gate, body, params["l"])].append((name, drain))
    return names


def merge(lines, names=None):
    header, footer, others = [], [], []
    groups = collections.OrderedDict()
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            raise NetlistError("continuation lines are not read")
        lead = stripped.split()[0].lower()
        if lead.startswith(".subckt"):
            header.append(stripped)
        elif lead.startswith(".ends"):
            footer.append(stripped)
        elif lead.startswith("x"):
            name, nets, model, params = split_device(stripped)
            if is_mosfet(model):
                if len(nets) != 4 or "l" not in params or "w" not in params:
                    raise NetlistError(f"MOSFET without four nets, w and l: {stripped}")
                groups.setdefault(mosfet_key(nets, model, params), []).append((nets, params))
            else:
                others.append(stripped)
        elif lead[0] in "cr":
            others.append(stripped)
        else:
            raise NetlistError(f"unexpected line: {stripped}")
    if not any(line.lower().startswith(".subckt") for line in header) or not footer:
        raise NetlistError("no .subckt and .ends pair")

    used = collections.Counter()
    merged = []
    for number, (key, fingers) in enumerate(groups.items()):
        model, _, gate, body, length, _ = key
        nets, first = fingers[0]
        candidates = (names or {}).get((model, key[1], gate, body, length), [])
        name, drain = candidates[0] if candidates else (f"xmerged{number}", nets[0])
        used[name] += 1
        if used[name] > 1:
            name = f"{name}_{used[name]}"
        source = nets[2] if nets[0] == drain else nets[0]
        nets = [drain, gate, source, body]
        totals = {"w": sum(float(params["w"]) for _, params in fingers)}
        for side in ("d", "s"):
            for kind in ("a", "p"):
                mine, other = f"{kind}{side}", f"{kind}{'s' if side == 'd' else 'd'}"
                if mine not in first:
                    continue
                # a finger drawn the other way round has its drain on the merged source
                totals[mine] = sum(float(params[mine] if finger[0] == drain else params[other])
                                   for finger, params in fingers)
        fields = [f"{param}={totals[param]:.6g}" for param in SUMMED if param in totals]
        fields += [f"l={length}", f"nf={len(fingers)}"]
        merged.append(f"{name} {' '.join(nets)} {model} {' '.join(fields)}")
    return header, merged, others, footer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="names merged devices after the schematic's")
    args = parser.parse_args()

    lines = Path(args.extracted).read_text().splitlines()
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    if cell is None:
        raise NetlistError(f"{args.extracted}: no .subckt")
    names = schematic_names(args.schematic, cell) if args.schematic else None
    header, merged, others, footer = merge(lines, names)
    text = [f"* {cell}, Magic's extraction with parallel fingers merged by scripts/merge_fingers.py"]
    text += header
    text += merged + others + footer
    Path(args.output).write_text("\n".join(text) + "\n")
    print(f"{cell}: {sum(1 for _ in merged)} MOSFETs from the fingers, {len(others)} other elements")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
