#!/usr/bin/env python3
# Results table of the README from a sign-off run
#
# Reads each configuration's limits and the values.csv that `signoff run`
# leaves in build/signoff/NAME/spec/, and prints the README's results table
# in Markdown. Every bench of the lamcaldac configuration simulates the
# extracted unit array, so its source is given as such.

import csv
import sys
import tomllib
from pathlib import Path

# Benches whose figures do not come from the transistors themselves
SOURCES = {
    "model": "model fed by block simulations (schematic, unit array extracted)",
    "logic": "RTL in Icarus",
    "flow": "RTL through the OpenROAD flow",
}

CONFIGS = {
    "lamcaldac": "schematic, unit array extracted",
    "unit_array": "extracted",
}


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    path = Path("signoff") / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads(Path(data["include"]).read_text()).get("spec", []) + rows
    return rows


def pending_keys():
    keys = {}
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def limit_text(row):
    unit = row.get("unit", "")
    if row.get("stretch") and "max" not in row and "min" not in row:
        return "printed (stretch)"
    parts = [f"at most {row['max']} {unit}" if "max" in row else "", f"at least {row['min']} {unit}" if "min" in row else ""]
    text = " and ".join(part for part in parts if part)
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """The value furthest towards the limit, or the largest where there is none."""
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: item[1] if "max" in row else abs(item[1]))


def read_values(csv_path):
    values = {}
    with csv_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def main(argv):
    # Rows that the run lacks may be filled from other runs: --also FOLDER NAME, any number of times
    if len(argv) < 2 or len(argv) % 3 != 2 or any(flag != "--also" for flag in argv[2::3]):
        print("usage: results_table.py RUN [--also FOLDER RUN] ...", file=sys.stderr)
        return 2
    run = argv[1]
    others = [(Path(folder) / "spec" / "values.csv", name) for folder, name in zip(argv[3::3], argv[4::3])]
    for path, _ in others:
        if not path.exists():
            print(f"results_table.py: {path} is missing", file=sys.stderr)
            return 1
    pending = pending_keys()
    lines = ["| Row | Figure | Limit | Measured (worst) | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for config, source in CONFIGS.items():
        csv_path = Path("build/signoff") / config / "spec" / "values.csv"
        if not csv_path.exists():
            print(f"results_table.py: {csv_path} is missing", file=sys.stderr)
            return 1
        values = read_values(csv_path)
        print(f"read {sum(map(len, values.values()))} values of {config}", file=sys.stderr)
        for row in rows_of(config):
            name = row["name"]
            source_run = run
            for path, other in others:
                filled = read_values(path) if config == "lamcaldac" else {}
                if name not in values and name in filled:
                    values[name], source_run = filled[name], other
                    print(f"{name}: taken from {other}", file=sys.stderr)
            key = f"{config}:spec:{name}"
            figure, limit = f"`{row['figure']}`", limit_text(row)
            if key in pending and name not in values:
                lines.append(f"| {name} | {figure} | {limit} | none | | | pending: {pending[key]} |")
                continue
            if name not in values:
                bench = row["figure"].split(".")[0]
                lines.append(f"| {name} | {figure} | {limit} | none | | | no value in {run} |")
                continue
            where, value = worst(row, values[name])
            missed = ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])
            status = "printed" if "max" not in row and "min" not in row else ("missed" if missed else "met")
            if key in pending:
                status = f"{status}, pending"
            kind = SOURCES.get(row["figure"].split(".")[0], source)
            lines.append(f"| {name} | {figure} | {limit} | {value:.4g} {row.get('unit', '')} | {where} | {kind}, {source_run} | {status} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
