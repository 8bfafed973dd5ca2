import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SWEEPS = Path("build/sweeps")
TEMPERATURE_CORNERS = ("tt", "ss_cold", "ff_hot")
DOC = Path("doc")
SIZE = (6.4, 3.6)  # inches at 100 dpi
CURRENT_AXIS = (0.0, 2.5)  # uA, the output edges' charge spikes run off the top


def source(runs, bench, name, corner="tt"):
    path = runs / bench / corner / name
    if not path.is_file():
        sys.exit(f"datasheet-plots: {path} does not exist (run make sweeps first)")
    return path


def sweep_table(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if failed := [row for row in rows if row["failure"]]:
        print(f"datasheet-plots: {len(failed)} points of {path} failed and are left out", file=sys.stderr)
    return [row for row in rows if not row["failure"]]


def columns(path):
    """ngspice wrdata with wr_vecnames and wr_singlescale: one header line, then numbers."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    if not values or any(len(row) != len(names) for row in values):
        sys.exit(f"datasheet-plots: {path} is not a table of {len(names)} columns")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def finish(figure, axes, xlabel, ylabel, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"wrote {DOC / name}")


# CURVES

def temperature(sweeps):
    figure, panels = plt.subplots(1, len(TEMPERATURE_CORNERS), figsize=(SIZE[0] * 1.5, SIZE[1] * 1.2), sharey=True)
    for axes, corner in zip(panels, TEMPERATURE_CORNERS):
        rows = sweep_table(source(sweeps / "temperature" / "spec", "sweep_temperature", "sweep_temperature.csv", corner))
        for view, style in (("transistors", "-"), ("model", "--")):
            for code in sorted({row["code"] for row in rows}, key=lambda code: code != "00000"):
                chosen = sorted((row for row in rows if row["view"] == view and row["code"] == code), key=lambda row: float(row["temp_c"]))
                label = "00000" if code == "00000" else f"trimmed {code}"
                temps = [float(row["temp_c"]) for row in chosen]
                for edge in ("rise", "fall"):
                    axes.plot(temps, [float(row[f"vth_{edge}_v"]) for row in chosen], style, label=f"{edge}, {label}, {view}")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=5)
    panels[0].set_ylabel("threshold (V)")
    save(figure, "threshold_temperature.png")


def codes(runs):
    rows = sweep_table(source(runs, "sweep_codes", "sweep_codes.csv"))
    figure, axes = plt.subplots(figsize=SIZE)
    for view, style in (("transistors", "o"), ("model", "-")):
        chosen = sorted((row for row in rows if row["view"] == view), key=lambda row: int(row["code_value"]))
        axes.plot([int(row["code_value"]) for row in chosen], [float(row["vth_rise_v"]) for row in chosen], style,
                  markersize=4, label=view)
    finish(figure, axes, "trim code (two's complement, trim4 is the sign)", "rising threshold at 27 C (V)", "threshold_codes.png")


def supply(runs):
    table = columns(source(runs, "supply", "supply_current.txt"))
    vdd, current = table["v(vdd)"], table["current_ua"]
    top = max(range(len(vdd)), key=vdd.__getitem__)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vdd[:top + 1], current[:top + 1], label="rising supply")
    axes.plot(vdd[top:], current[top:], "--", label="falling supply")
    axes.set_ylim(*CURRENT_AXIS)
    finish(figure, axes, "vdd (V)", "supply current (uA)", "supply_current.png")


def waves(runs):
    table = columns(source(runs, "waves", "waves.txt"))
    time_ms = [value * 1e3 for value in table["time"]]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_ms, table["v(vdd)"], label="vdd")
    axes.plot(time_ms, table["v(vok)"], label="vok")
    axes.plot(time_ms, table["v(bod)"], label="bod", linestyle="--")
    finish(figure, axes, "time (ms)", "V", "waves.png")


def main():
    sweeps = Path(sys.argv[1]) if len(sys.argv) > 1 else SWEEPS
    temperature(sweeps)
    for curve in (codes, supply, waves):
        curve(sweeps / "tt" / "spec")


if __name__ == "__main__":
    main()
