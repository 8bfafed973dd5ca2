import csv
import math
import re
import sys
from pathlib import Path

SWEEPS = Path("build/sweeps")
PAGE = Path("doc/sweeps.md")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)
LOGS = ("run.log", "command.log")

# The specification's limits that the long mismatch run is held to
VTH_RISE = (2.75, 3.25)  # V
HYSTERESIS = (0.070, 0.130)  # V


def fail(text):
    sys.exit(f"sweeps-table: {text}")


def printed(folder):
    """Figures a run printed, and an error line if it printed one."""
    for name in LOGS:
        path = folder / name
        if path.is_file():
            text = path.read_text(errors="replace")
            error = next((line.strip() for line in text.split("\n") if "ERROR" in line or "disloc-" in line), "")
            found = {}
            for key, value in FIGURE.findall(text):
                try:
                    found[key] = float(value)
                except ValueError:
                    pass
            return found, error
    return {}, f"no {' or '.join(LOGS)} in {folder}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def commit(folder):
    path = folder / "commit"
    if not path.is_file():
        fail(f"{path} does not exist; make sweeps writes it")
    return path.read_text().strip()


# SECTIONS

def temperature(runs, corner):
    path = runs / "sweep_temperature" / corner / "sweep_temperature.csv"
    if not path.is_file():
        return [f"The temperature sweep at {corner} wrote no table (see its command.log)."], [f"temperature sweep at {corner}: no table"]
    rows = list(csv.DictReader(open(path, newline="")))
    failures = [f"temperature sweep at {corner}, {row['view']}, code {row['code']}, {row['temp_c']} C: {row['failure']}" for row in rows if row["failure"]]
    good = [row for row in rows if not row["failure"]]
    codes = sorted({row["code"] for row in good})
    temps = sorted({float(row["temp_c"]) for row in good})
    value = {(row["view"], row["code"], float(row["temp_c"])): row for row in good}
    header = ["temp (C)"] + [f"{edge} {code} {view} (V)" for code in codes for view in ("transistors", "model") for edge in ("rise", "fall")]
    body = []
    for temp in temps:
        cells = [f"{temp:g}"]
        for code in codes:
            for view in ("transistors", "model"):
                for edge in ("rise", "fall"):
                    row = value.get((view, code, temp))
                    cells.append(f"{float(row[f'vth_{edge}_v']):.4f}" if row else "failed")
        body.append(cells)
    lines = table(header, body) + [""]
    for code in codes:
        for view in ("transistors", "model"):
            rises = [float(row["vth_rise_v"]) for (one, two, temp), row in value.items() if one == view and two == code and temp != 27]
            if rises:
                lines.append(f"- Code {code}, {view}: the rising threshold spans {(max(rises) - min(rises)) * 1e3:.2f} mV over 0 to 85 C.")
    return lines, failures


def codes(runs):
    path = runs / "sweep_codes" / "tt" / "sweep_codes.csv"
    if not path.is_file():
        return ["The code sweep wrote no table (see its command.log)."], []
    rows = list(csv.DictReader(open(path, newline="")))
    failures = [f"code sweep, {row['view']}, code {row['code']}: {row['failure']}" for row in rows if row["failure"]]
    value = {(row["view"], int(row["code_value"])): row for row in rows if not row["failure"]}
    codes = sorted({int(row["code_value"]) for row in rows})
    body = []
    for code in codes:
        transistors, model = value.get(("transistors", code)), value.get(("model", code))
        body.append([code, transistors["code"] if transistors else "", f"{float(transistors['vth_rise_v']):.4f}" if transistors else "failed",
                     f"{float(model['vth_rise_v']):.4f}" if model else "failed",
                     f"{(float(model['vth_rise_v']) - float(transistors['vth_rise_v'])) * 1e3:+.2f}" if transistors and model else ""])
    lines = table(["code", "pins", "transistors (V)", "model (V)", "model less transistors (mV)"], body) + [""]
    ladder = [float(value[("transistors", code)]["vth_rise_v"]) for code in codes if ("transistors", code) in value]
    if len(ladder) == len(codes):
        steps = [(high - low) * 1e3 for low, high in zip(ladder, ladder[1:])]
        lines.append(f"- Transistors: {ladder[0]:.4f} V to {ladder[-1]:.4f} V, steps {min(steps):.2f} to {max(steps):.2f} mV "
                     f"(mean {sum(steps) / len(steps):.2f} mV), {'monotonic' if min(steps) > 0 else 'not monotonic'}.")
    return lines, failures


def supply_and_waves(runs):
    lines, failures = [], []
    for bench, names in (("supply", ("supply_current_3v6_ua", "supply_current_4v4_ua")), ("waves", ("release_v", "dip_low_us"))):
        found, error = printed(runs / bench / "tt")
        missing = [name for name in names if name not in found]
        if missing:
            failures.append(f"{bench}: {error or 'no ' + ', '.join(missing)}")
        lines += [f"- {bench}, {name}: {found[name]:.4g}" for name in names if name in found]
    return lines, failures


def mismatch(runs):
    lines, failures, misses = [], [], []
    body = []
    for corner in CORNERS:
        samples = sorted((runs / "mismatch_threshold" / "spec" / "threshold").glob(f"{corner}_sample_*"))
        if not samples:
            failures.append(f"threshold at {corner}: no sample ran (see mismatch_threshold.log)")
        rises, falls, hystereses = [], [], []
        for folder in samples:
            found, error = printed(folder)
            if all(name in found for name in ("vth_rise_v", "vth_fall_v", "hysteresis_v")):
                rises.append(found["vth_rise_v"])
                falls.append(found["vth_fall_v"])
                hystereses.append(found["hysteresis_v"])
                for name, limits in (("vth_rise_v", VTH_RISE), ("hysteresis_v", HYSTERESIS)):
                    if not limits[0] <= found[name] <= limits[1]:
                        misses.append(f"- {folder.name}: {name} = {found[name]:.4f}, outside {limits[0]:g} to {limits[1]:g}")
            else:
                failures.append(f"threshold {folder.name}: {error or 'no figures'}")
        for name, values, limits in (("vth_rise (V)", rises, VTH_RISE), ("vth_fall (V)", falls, None), ("hysteresis (V)", hystereses, HYSTERESIS)):
            if values:
                mean, sigma = statistics(values)
                outside = sum(not limits[0] <= value <= limits[1] for value in values) if limits else "no limit"
                body.append([corner, name, len(values), f"{mean:.4f}", f"{sigma * 1e3:.2f} mV", f"{min(values):.4f}", f"{max(values):.4f}",
                             f"{mean - 3 * sigma:.4f} to {mean + 3 * sigma:.4f}", outside])
    lines += table(["corner", "figure", "samples", "mean", "sigma", "lowest", "highest", "mean -/+ 3 sigma", "outside the limit"], body)
    if misses:
        lines += ["", "Samples outside a limit of the specification:", *misses]
    return lines, failures


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else SWEEPS
    run = commit(folder)
    page = ["# Sweeps", "",
            f"These are the sweeps that are too long for CI, from `make sweeps` on {run}, with the core extracted. "
            "Every figure below is read from that run's folders by scripts/sweeps_table.py, which writes this page.", ""]
    sections = [(f"Threshold against temperature at {corner}",
                 f"No mismatch, at code 00000 and at the code that trims the transistors at 27 C. The model takes its parameters at {corner}'s own temperature.",
                 temperature(folder / "temperature" / "spec", corner)) for corner in CORNERS]
    sections += [
        ("Rising threshold against code", "At tt and 27 C with no mismatch.", codes(folder / "tt" / "spec")),
        ("Supply current and power-up", "At tt, code 00000 (benches/supply.sp and benches/waves.sp).", supply_and_waves(folder / "tt" / "spec")),
        ("Longer mismatch run", "benches/threshold.sp at code 00000 with twice the samples that CI takes. "
         "The trim procedure is not part of this run.", mismatch(folder))]
    failures = []
    for title, text, (lines, failed) in sections:
        page += [f"## {title}", "", text, "", *lines, ""]
        failures += failed
    page += ["## Failures", ""]
    page += [f"- {failure}" for failure in failures] if failures else ["No point or sample failed to run."]
    PAGE.write_text("\n".join(page) + "\n")
    print(f"wrote {PAGE}, {len(failures)} failures listed")


if __name__ == "__main__":
    main()
