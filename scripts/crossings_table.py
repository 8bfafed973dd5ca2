#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path


class Missing(Exception):
    pass


def read_text(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise Missing(f"cannot read {what} {path}: {error.strerror}") from None


def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(read_text(path, "the run's report"))
    except json.JSONDecodeError as error:
        raise Missing(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise Missing(f"{path} holds no verdict")
    return report


def read_table(run):
    path = run / "spec" / "table.md"
    lines = [line for line in read_text(path, "the results table").splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise Missing(f"{path} is not signoff's results table")
    return lines


def read_values(run):
    path = run / "spec" / "values.csv"
    rows = list(csv.DictReader(read_text(path, "the figures").splitlines()))
    if rows and not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise Missing(f"{path} lacks the columns row, where, value, unit and netlist")
    for entry in rows:
        try:
            entry["value"] = float(entry["value"])
        except (TypeError, ValueError):
            raise Missing(f"{path} holds a value that is not a number: {entry['value']!r}") from None
    return rows


def verdict_line(log, report):
    lines = [line for line in read_text(log, "the run's output").splitlines() if line.startswith("SIGNOFF ")]
    if not lines:
        raise Missing(f"{log} holds no SIGNOFF verdict line, so the run did not finish")
    line = lines[-1]
    if line.split()[1] != report["verdict"]:
        raise Missing(f"{log} says {line.split()[1]} and report.json says {report['verdict']}, so they come from different runs")
    return line


def entries_of(config, key, seen=None):
    """The [[key]] tables of a configuration and its includes."""
    seen = set() if seen is None else seen
    if config in seen:
        return []
    seen.add(config)
    try:
        data = tomllib.loads(read_text(config, "the configuration"))
    except tomllib.TOMLDecodeError as error:
        raise Missing(f"{config} is not TOML ({error})") from None
    included = data.get("include", [])
    entries = []
    for name in [included] if isinstance(included, str) else included:
        entries += entries_of(Path(name), key, seen)
    return entries + data.get(key, [])


def corners_of(config):
    return entries_of(config, "corner")


def views_of(config):
    drawn = sorted(cell["name"] for cell in entries_of(config, "cell") if cell.get("layout"))
    if not drawn:
        return "on the schematic netlists"
    return f"with {', '.join(drawn)} extracted from its layout and every other block as a schematic"


def git(*arguments):
    try:
        return subprocess.run(["git", *arguments], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def source_of(report):
    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return "outside a git checkout"
    commit = commit.decode().strip()
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):  # made by make from committed sources
            continue
        committed = git("show", f"HEAD:{name}")
        if committed is None or hashlib.sha256(committed).hexdigest() != digest:
            changed.append(name)
    if not changed:
        return f"on commit {commit}"
    shown = ", ".join(changed[:6]) + (f" and {len(changed) - 6} more" if len(changed) > 6 else "")
    return f"on commit {commit} with uncommitted changes to {shown}"


def corner_table(corners):
    lines = ["| corner | process | resistors and capacitors | vdd (V) | temperature (C) |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner.get('process', 'tt')} | {corner.get('res', 'typical')} "
                     f"| {corner.get('vdd', '')} | {corner.get('temp', '')} |")
    return lines


def figures_by_corner(values, corners):
    names = [corner["name"] for corner in corners]
    found = {}
    for entry in values:
        corner = entry["where"].replace(",", " ").split()[0]
        found.setdefault(entry["row"], {}).setdefault(corner, []).append(entry["value"])
    units = {entry["row"]: entry["unit"] for entry in values}
    lines = ["| row | unit | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    for row, by_corner in found.items():
        cells = []
        for name in names:
            numbers = by_corner.get(name, [])
            if not numbers:
                cells.append("")
            elif min(numbers) == max(numbers):
                cells.append(f"{numbers[0]:.5g}")
            else:
                cells.append(f"{min(numbers):.5g} to {max(numbers):.5g}")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    return lines


def write(args):
    report = read_report(args.run)
    table = read_table(args.run)
    values = read_values(args.run)
    verdict = verdict_line(args.log, report)
    corners = corners_of(args.config)
    if not corners:
        raise Missing(f"{args.config} and its includes name no corner")
    date = datetime.datetime.fromtimestamp((args.run / "report.json").stat().st_mtime, datetime.timezone.utc).date()
    text = [
        "# Crossings of the ranges",
        "",
        f"We ran `signoff run {args.config}` (configuration {report.get('name', 'crossings')}) on {date.isoformat()}, "
        f"{source_of(report)}, {views_of(args.config)}. "
        "It adds eight corners at the crossings of the ranges to tt, ss_cold and ff_hot. "
        "Rows that name their corners run at those alone, and every other row runs at all eleven. "
        "The run is made outside CI by `make crossings`, and this page is written from it by scripts/crossings_table.py.",
        "",
        *corner_table(corners),
        "",
        "## Results",
        "",
        "The table is signoff's own, with failures included.",
        "",
        *table,
        "",
        "## Figures by corner",
        "",
        "Every value that the run judged, by corner. Mismatch rows give the range over their samples or the statistic.",
        "",
        *figures_by_corner(values, corners),
        "",
        "## Verdict",
        "",
        "```",
        verdict,
        "```",
        "",
    ]
    args.out.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Write the crossings page from the last crossings run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/crossings"), help="the run's folder")
    parser.add_argument("--log", type=Path, default=Path("build/crossings.log"), help="what the run printed")
    parser.add_argument("--config", type=Path, default=Path("signoff/crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.md"))
    args = parser.parse_args()
    try:
        write(args)
    except Missing as error:
        sys.exit(f"crossings_table: {error}")


if __name__ == "__main__":
    main()
