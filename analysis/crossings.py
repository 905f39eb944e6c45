"""The crossings study's table, doc/crossings.md, from the runs of make crossings."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib

from analysis.post import number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("signoff/channel.limits.toml", "signoff/crossings.toml")
VARIANTS = (("kit", "the kit's resistors"), ("true", "temperature-true resistors"))
TRIM = re.compile(r"^trim_code = (\S+)$", re.M)


class CrossingsError(ValueError):
    pass


def limits(benches, root=ROOT):
    """{row: (min, max, unit)} of every row that gates on one of benches, and the corners in order."""
    rows, corners = {}, []
    for name in CONFIGS:
        with open(os.path.join(root, name), "rb") as f:
            config = tomllib.load(f)
        for spec in config.get("spec", []):
            if spec.get("stretch") or "samples" in spec:
                continue
            if spec["figure"].split(".")[0] in benches:
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
        corners += [c["name"] for c in config.get("corner", [])]
    return rows, corners


def margin(value, bounds):
    """Distance to the nearer limit, positive inside."""
    low, high, _ = bounds
    inside = [value - low] if low is not None else []
    inside += [high - value] if high is not None else []
    return min(inside)


def read_values(path):
    """{row: value} of one run's spec/values.csv."""
    try:
        with open(path, newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as err:
        raise CrossingsError(f"{path}: cannot read: {err.strerror}") from None
    if not records or any(k not in records[0] for k in ("row", "value")):
        raise CrossingsError(f"{path}: no row,value table")
    values = {}
    for n, record in enumerate(records, 2):
        if record["row"] in values:
            raise CrossingsError(f"{path}, line {n}: {record['row']} again")
        values[record["row"]] = number(record["value"], f"{path}, line {n}", CrossingsError)
    return values


def read_trim(path):
    try:
        with open(path) as f:
            found = TRIM.findall(f.read())
    except OSError:
        return None
    return int(number(found[-1], path, CrossingsError)) if found else None


def collect(folder, rows, corners):
    """{(variant, corner): ({row: value}, trim)}; a missing run is an error."""
    runs = {}
    for variant, _ in VARIANTS:
        for corner in corners:
            base = os.path.join(folder, variant, corner, "spec")
            runs[variant, corner] = (read_values(os.path.join(base, "values.csv")),
                                     read_trim(os.path.join(base, "pulse", corner, "run.log")))
    return runs


def least(values_by_corner, bounds):
    """(margin, corner) of the least margin; None if no corner has the row."""
    found = [(margin(v, bounds), c) for c, v in values_by_corner if v is not None]
    return min(found, key=lambda pair: pair[0]) if found else None


def table(variant, runs, rows, corners):
    lines = ["| row | limit | " + " | ".join(corners) + " | least margin |",
             "|---|---|" + "---|" * len(corners) + "---|",
             "| trim code | nearest 50 ns | " +
             " | ".join(str(runs[variant, c][1]) if runs[variant, c][1] is not None else "none"
                        for c in corners) + " | |"]
    misses = []
    for row, bounds in rows.items():
        low, high, unit = bounds
        limit = " to ".join(f"{b:g}" for b in (low, high) if b is not None)
        limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None
                 else limit) + (f" {unit}" if unit else "")
        cells, pairs = [], []
        for corner in corners:
            value = runs[variant, corner][0].get(row)
            pairs.append((corner, value))
            if value is None:
                cells.append("none")
                misses.append((variant, corner, row, None))
            elif margin(value, bounds) < 0:
                cells.append(f"**{value:.4g}**")
                misses.append((variant, corner, row, value))
            else:
                cells.append(f"{value:.4g}")
        worst = least(pairs, bounds)
        cells.append(f"{worst[0]:.3g} ({worst[1]})" if worst else "")
        lines.append(f"| {row} | {limit} | " + " | ".join(cells) + " |")
    return lines, misses


def commit(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "design", "benches", "signoff",
                                "analysis", "rtl"], cwd=root, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with uncommitted changes" if dirty.strip() else "")


def report(runs, rows, corners, at):
    out = ["<!-- generated by `make crossings` (analysis/crossings.py); do not edit -->",
           "# fuku_channel at the crossings of its ranges", "",
           f"Generated by `make crossings` at {at}: `signoff sim signoff/crossings.toml` on the "
           "schematic, one run a corner and resistor set. A bold figure misses its row; none means "
           "the bench printed no figure there.", ""]
    misses = []
    for variant, words in VARIANTS:
        lines, found = table(variant, runs, rows, corners)
        out += [f"## With {words}", ""] + lines + [""]
        misses += found
    out += ["## Misses", ""]
    out += [f"- {c}, {words_of(v)}: {r} " + ("printed no figure" if x is None else f"{x:.4g}")
            for v, c, r, x in misses] or ["None."]
    return "\n".join(out) + "\n", misses


def words_of(variant):
    return dict(VARIANTS)[variant]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--benches", required=True, help="the benches run, as one word list")
    args = parser.parse_args(argv)
    try:
        rows, corners = limits(args.benches.split())
        if not rows:
            raise CrossingsError(f"no row gates on {args.benches!r}")
        runs = collect(args.dir, rows, corners)
        text, misses = report(runs, rows, corners, commit())
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    for variant, corner, row, value in misses:
        print(f"crossings: {corner} {variant}: {row} " + ("none" if value is None else f"{value:.4g}"))
    print(f"crossings: {len(misses)} misses; wrote {args.out}")
    return 1 if any(value is None for *_, value in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
