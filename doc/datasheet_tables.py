#!/usr/bin/env python3
# Datasheet results table
"""Writes the results table of doc/datasheet.md from the spec/values.csv of one or
more signoff run folders, between the results markers. The rows are those of the
sign-off configuration and of the overload configuration outside CI, and a row takes
its figures from the last folder that holds it. Usage: datasheet_tables.py FOLDER
[FOLDER ...]."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff" / "livaro.toml", ROOT / "signoff" / "quantizer.toml",
           ROOT / "sweeps" / "overload.toml"]
PENDING = ROOT / "signoff" / "pending"
BEGIN = "<!-- results begin: written by doc/datasheet_tables.py -->"
END = "<!-- results end -->"
BIAS_BEGIN = "<!-- bias begin: written by doc/datasheet_tables.py -->"
BIAS_END = "<!-- bias end -->"

# bias points that dac_check prints, with their meaning
BIAS = {
    "iref_ua": ("IREF", "uA"),
    "ib_int1_ua": ("Bias of each op-amp and of the quantizer (INT1 shown)", "uA"),
    "vcm_mv": ("VCM less VDD/2", "mV"),
    "dac1_unit_ua": ("DAC1 unit current", "uA"),
    "dac2_unit_ua": ("DAC2 unit current", "uA"),
    "dac0_unit_ua": ("DAC0 unit current", "uA"),
}

# what each bench simulates
SOURCES = {
    "cal": "extracted quantizer",
    "qdelay": "extracted",
    "mod_dc": "extracted quantizer",
    "mod_sine": "extracted quantizer",
    "model": "model",
    "overload": "model",
    "watch": "design",
    "overload_tran": "extracted quantizer",
    "logic": "logic simulation",
    "flow": "flow",
}


class TableError(ValueError):
    pass


def spec_rows(config):
    """Every [[spec]] row of the configuration and its includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += spec_rows(ROOT / path)
    return rows + data.get("spec", [])


def corner_names(config):
    data = tomllib.loads(config.read_text())
    include = data.get("include")
    names = [c["name"] for c in data.get("corner", [])]
    for path in [include] if isinstance(include, str) else include or []:
        names += corner_names(ROOT / path)
    return names


def pending_rows(path=PENDING):
    """Reasons of the pending rows of the livaro configuration, by row name."""
    reasons = {}
    for line in path.read_text().splitlines():
        if line.startswith("livaro:spec:"):
            key, _, reason = line.partition(" ")
            reasons[key.split(":")[2]] = reason.strip()
    return reasons


def read_values(folders, corners):
    """Figures by row: (corner, value, unit, folder, statistic) from the last folder
    holding the row; statistic names a row's bounds over samples, else it is empty."""
    values = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise TableError(f"no values at {path}")
        found = {}
        with path.open() as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path} lacks the columns row, where, value and unit")
            for line in reader:
                corner = re.split(r"[ ,]", line["where"].strip())[0]
                if corner not in corners:
                    raise TableError(f"{path}: unknown corner in {line['where']!r}")
                try:
                    value = float(line["value"])
                except ValueError as err:
                    raise TableError(f"{path}: unreadable value {line['value']!r}") from err
                statistic = line["where"].partition(",")[2].strip()
                found.setdefault(line["row"], []).append(
                    (corner, value, line["unit"], Path(folder).name, statistic))
        values.update(found)
    return values


def fmt(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}")
    return " and ".join(parts) or "none"


def status(row, figures, pending):
    """met, missed or quoted from the figures; a row that misses or has no figures
    and stands in the pending list quotes its reason."""
    values = [figure[1] for figure in figures]
    low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
    holds = all(low <= v <= high for v in values)
    reason = pending.get(row["name"])
    if not values:
        return f"pending: {reason}" if reason else "not run in these runs"
    if "min" not in row and "max" not in row:
        return "quoted"
    if row.get("stretch"):
        return "stretch, met" if holds else "stretch, not met"
    if holds:
        return "met"
    return f"pending: {reason}" if reason else "missed"


def table(rows, values, pending, corners):
    lines = ["| Row | Min | Typ | Max | Unit | Limit | Status | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "schematic")
        if figures:
            numbers = [figure[1] for figure in figures]
            typical = [figure[1] for figure in figures if figure[0] == "tt"]
            seen = sorted({figure[0] for figure in figures}, key=corners.index)
            cells = [fmt(min(numbers)), fmt(sum(typical) / len(typical)) if typical else "",
                     fmt(max(numbers)), figures[0][2] or row.get("unit", "")]
            statistic = figures[0][4]
            runs = statistic or f"{len(figures)} run" + ("s" if len(figures) > 1 else "")
            where = f"{source}, {', '.join(seen)}, {runs}, {figures[0][3]}"
        else:
            cells = ["", "", "", row.get("unit", "")]
            where = source
        lines.append(f"| {row['name']} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {status(row, figures, pending)} | {where} |")
    return lines


def read_bias(folders, corners):
    """Bias points by name: (corner, value, folder) from the dac_check run logs of the
    last folder that holds any."""
    found = {}
    for folder in folders:
        logs = sorted((Path(folder) / "spec" / "dac_check").glob("*/run.log"))
        if not logs:
            continue
        found = {}
        for log in logs:
            corner = log.parent.name.split("_sample_")[0]
            if corner not in corners:
                raise TableError(f"{log}: unknown corner {corner}")
            text = log.read_text()
            for name in BIAS:
                match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
                if not match:
                    raise TableError(f"{log} prints no {name}")
                found.setdefault(name, []).append((corner, float(match.group(1)), Path(folder).name))
    return found


def bias_table(found, corners):
    if not found:
        return ["No dac_check run in these folders."]
    lines = ["| Bias point | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    for name, (meaning, unit) in BIAS.items():
        values = [v for _, v, _ in found[name]]
        typical = [v for c, v, _ in found[name] if c == "tt"]
        lines.append(f"| {meaning} | {fmt(min(values))} | "
                     f"{fmt(sum(typical) / len(typical)) if typical else ''} | {fmt(max(values))} | {unit} |")
    seen = sorted({c for c, _, _ in found["iref_ua"]}, key=corners.index)
    lines += ["", f"Printed by `dac_check` at {', '.join(seen)} in the run folder "
              f"`{found['iref_ua'][0][2]}`."]
    return lines


def replace_between(text, begin, end, lines, doc):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{doc} needs exactly one pair of markers {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def revision():
    """Short revision of HEAD. Files other than the generated pictures and the
    datasheet must equal it, because a label must name a revision that exists."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=False).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/*.png", ":!doc/datasheet.md"], cwd=ROOT,
                             capture_output=True, text=True, check=False).stdout.strip()
    if not head:
        raise TableError("no git revision to name")
    if changed:
        raise TableError("the tree differs from HEAD: commit before writing a table or a plot")
    return head


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    # Gather the rows, their figures and the pending reasons
    corners = corner_names(CONFIGS[0])
    rows = []
    for config in CONFIGS:
        rows += [row for row in spec_rows(config) if row["name"] not in {r["name"] for r in rows}]
    values = read_values(args.folders, corners)
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"figures for rows that the configuration lacks: {', '.join(unknown)}")
    print(f"datasheet_tables: {len(rows)} rows, figures for {len(values)} from "
          f"{', '.join(args.folders)}", flush=True)

    # Replace the text between the markers
    doc = Path(args.doc)
    names = ", ".join(f"`{Path(f).name}`" for f in args.folders)
    body = table(rows, values, pending_rows(), corners) + [
        "", f"Figures from the signoff run folders {names}, tabulated at revision {revision()}."]
    text = replace_between(doc.read_text(), BEGIN, END, body, doc)
    text = replace_between(text, BIAS_BEGIN, BIAS_END,
                           bias_table(read_bias(args.folders, corners), corners), doc)
    doc.write_text(text)
    print(f"datasheet_tables: wrote {doc}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as err:
        sys.exit(f"datasheet_tables: error: {err}")
