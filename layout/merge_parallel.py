#!/usr/bin/env python3
# Parallel finger merge of an extracted netlist
"""Merges the MOSFET fingers of a flat extracted netlist that share all four nets,
their width and their length into one instance with m = fingers, keeping the summed
junction areas and perimeters and every capacitor and resistor as extracted. Usage:
merge_parallel.py EXTRACTED MERGED."""

import sys
from collections import OrderedDict
from pathlib import Path


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_fet(line):
    """Nets, model and parameters of a subcircuit MOSFET line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or "fet" not in fields[5]:
        return None
    params = OrderedDict()
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            return None
        params[key.lower()] = value
    if "m" in params or "mult" in params or "nf" in params:
        return None
    return fields[0], fields[1:5], fields[5], params


def merge(text):
    """Merged netlist text and the finger counts before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in logical_lines(text):
        fet = parse_fet(line)
        if fet is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = fet
        areas = {k: float(params.get(k, 0)) for k in ("ad", "as", "pd", "ps")}

        # put source and drain in one order so swapped fingers merge
        if source < drain:
            drain, source = source, drain
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in areas:
            group[k] += areas[k]

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            model, drain, gate, source, bulk, width, length = item
            n = group["count"]
            geometry = " ".join(f"{k}={group[k] / n:.6g}" for k in ("ad", "as", "pd", "ps"))
            multiplier = f" m={n} mult={n}" if n > 1 else ""
            text_out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                            f"w={width} l={length} {geometry}{multiplier}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", before, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source = Path(argv[1])
    if not source.is_file():
        sys.exit(f"merge_parallel: no extracted netlist at {source}")
    text, before, after = merge(source.read_text())
    if before == 0:
        sys.exit(f"merge_parallel: no MOSFET in {source}")
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(text)
    print(f"merge_parallel: {before} fingers into {after} instances, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
