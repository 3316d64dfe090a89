#!/usr/bin/env python3
# Datasheet results table by corner

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import results_table

ROOT = Path(__file__).resolve().parents[1]
SOURCES = {
    "lamcaldac": "schematic with the unit array extracted",
    "unit_array": "extracted array alone",
}
BENCH_SOURCES = {
    "model": "model",
    "agree": "model against the schematic with the unit array extracted",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}
SAMPLE = re.compile(r"^sample (\d+)$")


def corner_table(config):
    """Corners of a configuration, in the order of its limits file."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    corners = data.get("corner", [])
    if "include" in data:
        corners = tomllib.loads((ROOT / data["include"]).read_text()).get("corner", []) + corners
    return corners


def corners_of(config):
    return [corner["name"] for corner in corner_table(config)]


def row_corners(row, corners):
    """Corners at which signoff runs a row: its own list, else typical alone for samples, else all."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in corners if corner.get("process") == "tt"][:1]
    return [corner["name"] for corner in corners]


def split_where(where, corners):
    """Corner, sample number and any other qualifier of a values.csv place."""
    for corner in corners:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            rest = where[len(corner):].strip(" ,")
            match = SAMPLE.match(rest)
            if match:
                return corner, int(match.group(1)), ""
            return corner, 0, rest
    raise ValueError(f"'{where}' names no known corner")


def read_values(path, corners):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner, sample, qualifier = split_where(record["where"], corners)
            values.setdefault(record["row"], []).append((corner, sample, qualifier, float(record["value"]), record["where"]))
    return values


def cell_text(entries):
    """One corner's figure, or its samples in order, with any qualifier."""
    entries = sorted(entries, key=lambda entry: entry[1])
    text = ", ".join(f"{entry[3]:.4g}" for entry in entries)
    qualifier = entries[0][2]
    if qualifier:
        text += f" ({qualifier})"
    return text


def status_of(row, worst_value, key, pending):
    if "max" not in row and "min" not in row:
        status = "printed"
    else:
        missed = ("max" in row and worst_value > row["max"]) or ("min" in row and worst_value < row["min"])
        status = "missed" if missed else "met"
    if key in pending:
        status += ", pending"
    return status


def extra_values(folder):
    """values.csv of a signoff sim folder of the lamcaldac configuration, or of a whole run."""
    for path in (folder / "spec" / "values.csv", folder / "lamcaldac" / "spec" / "values.csv"):
        if path.exists():
            return path
    raise FileNotFoundError(f"{folder} holds no spec/values.csv")


def table(folder, run, progress, extras=()):
    pending = results_table.pending_keys()
    corner_list = corner_table("lamcaldac")
    corners = [corner["name"] for corner in corner_list]
    lines = ["| Row | Figure | Limit | " + " | ".join(corners) + " | Source | Run | Status |",
             "|---" * (len(corners) + 6) + "|"]
    for config in results_table.CONFIGS:
        source = SOURCES[config]
        if set(corners_of(config)) != set(corners):
            raise ValueError(f"{config} has other corners than lamcaldac")
        values = read_values(folder / config / "spec" / "values.csv", corners)
        runs = dict.fromkeys(values, run)
        progress(f"read {sum(map(len, values.values()))} values of {config} from {folder / config}")

        # Fill rows that the run lacks from other runs, in the order given
        if config == "lamcaldac":
            for extra_folder, extra_run in extras:
                path = extra_values(extra_folder)
                taken = {name: entries for name, entries in read_values(path, corners).items() if name not in values}
                values.update(taken)
                runs.update(dict.fromkeys(taken, extra_run))
                progress(f"took {len(taken)} rows from {path}")

        for row in results_table.rows_of(config):
            name = row["name"]
            key = f"{config}:spec:{name}"
            bench = row["figure"].split(".")[0]
            row_source = BENCH_SOURCES.get(bench, source)
            judged = row_corners(row, corner_list)
            limit = results_table.limit_text(row)
            cells = [""] * len(corners)

            # Rows without a figure in this run
            if name not in values:
                for corner in judged:
                    cells[corners.index(corner)] = "pending"
                reason = pending.get(key, "no figure in this run")
                lines.append(f"| {name} | `{row['figure']}` | {limit} | " + " | ".join(cells)
                             + f" | {row_source} | pending | pending: {reason} |")
                continue

            # Rows with figures, samples of one corner in one cell
            for corner in corners:
                entries = [entry for entry in values[name] if entry[0] == corner]
                if entries:
                    cells[corners.index(corner)] = cell_text(entries)
                elif corner in judged:
                    cells[corners.index(corner)] = "pending"
            _, worst_value = results_table.worst(row, [(entry[4], entry[3]) for entry in values[name]])
            status = status_of(row, worst_value, key, pending)
            lines.append(f"| {name} | `{row['figure']}` | {limit} | " + " | ".join(cells)
                         + f" | {row_source} | {runs[name]} | {status} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Results table of the datasheet, one column a corner")
    parser.add_argument("run", help='name of the run, for example "CI run of commit abc1234"')
    parser.add_argument("folder", nargs="?", default="build/signoff",
                        help="sign-off folder that holds lamcaldac/ and unit_array/ (default build/signoff)")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("FOLDER", "RUN"),
                        help="another run of lamcaldac benches, such as a signoff sim folder, for rows that the first run lacks")
    args = parser.parse_args(argv[1:])
    folder = Path(args.folder).resolve()
    extras = [(Path(extra).resolve(), name) for extra, name in args.also]

    # results_table reads signoff/ from the working folder
    os.chdir(ROOT)

    def progress(text):
        print(f"datasheet_table.py: {text}", file=sys.stderr)

    try:
        text = table(folder, args.run, progress, extras)
    except (OSError, ValueError, KeyError) as error:
        progress(f"error: {error}")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
