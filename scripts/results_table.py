import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
VIEWS = ("schematic", "extracted", "model")

# Figures of the model bench that stand for a row in the model view, and how they combine
MODEL_ROWS = {
    "vth_rise": (("vth_rise_model_v",), list),
    "hysteresis": (("hysteresis_model_v",), list),
    "vth_trimmed": (("vth_trimmed_model_0c_v", "vth_trimmed_model_85c_v"), list),
    "vth_drift": (("vth_trimmed_model_0c_v", "vth_trimmed_model_85c_v"), lambda values: [abs(values[1] - values[0]) * 1e3]),
    "model_agreement": (("vth_error_mv",), list),
    "iq": (("iq_3v6_model_ua",), list),
    "response": (("response_vok_rise_model_us", "response_vok_fall_model_us"), list),
    "flag_level": (("vbo_trimmed_model_v",), list),
    "flag_hysteresis": (("flag_hysteresis_model_v",), list),
    "flag_response": (("response_bod_rise_model_us", "response_bod_fall_model_us"), list),
}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.M)


class Missing(Exception):
    pass


def rows_of(configs):
    rows = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        if "include" in data:
            rows.update(rows_of([data["include"]]))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(paths):
    """Rows of one or more spec/values.csv, given as a comma-separated list."""
    lines = []
    for path in paths.split(","):
        try:
            text = Path(path).read_text().splitlines()
        except OSError as error:
            raise Missing(f"cannot read {path}: {error.strerror}") from None
        lines += text if not lines else text[1:]
    values = defaultdict(list)
    for entry in csv.DictReader(lines):
        corner = entry["where"].split()[0].rstrip(",")
        try:
            values[entry["row"], corner].append(float(entry["value"]))
        except ValueError:
            raise Missing(f"{paths}: {entry['value']!r} is not a number") from None
    if not values:
        raise Missing(f"{paths} hold no figures")
    return values


def read_model(folder):
    """The model bench's figures in a signoff run folder, as rows."""
    values = defaultdict(list)
    for corner in CORNERS:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            continue
        printed = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        for row, (names, combine) in MODEL_ROWS.items():
            if missing := [name for name in names if name not in printed]:
                raise Missing(f"{log} printed no {', '.join(missing)}")
            values[row, corner] = combine([printed[name] for name in names])
    if not values:
        raise Missing(f"{folder} holds no model bench logs")
    return values


def cell(spec, figures):
    """The worst figure against a lone bound, else the range. A 3 sigma row gives its two bounds."""
    if not figures:
        return ""
    if "min" in spec and "max" in spec:
        return f"{min(figures):.4g} to {max(figures):.4g}" if len(figures) > 1 else f"{figures[0]:.4g}"
    return f"{max(figures):.3g}" if "max" in spec else f"{min(figures):.3g}"


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


def main(arguments):
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        sys.exit("usage: results_table.py CONFIG[,CONFIG] VIEW VALUES.csv[,VALUES.csv] [VIEW ...], where the model view takes a run folder")
    rows = rows_of(arguments[0].split(","))
    runs = []
    for view, path in zip(arguments[1::2], arguments[2::2]):
        if view not in VIEWS:
            sys.exit(f"results_table: view {view} is not one of {', '.join(VIEWS)}")
        runs.append((view, read_model(path) if view == "model" else read_values(path)))

    print("| row | limit | netlist | " + " | ".join(CORNERS) + " |")
    print("| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " |")
    for name, spec in rows.items():
        label = f"{name} ({spec['unit']})" if spec.get("unit") else name
        label += ", stretch" if spec.get("stretch") else ""
        for index, (view, values) in enumerate(runs):
            cells = [cell(spec, values.get((name, corner), [])) for corner in CORNERS]
            if not any(cells):
                cells = ["not modelled" if view == "model" else "not run"] * len(CORNERS)
            print(f"| {label if index == 0 else ''} | {limit(spec) if index == 0 else ''} | {view} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Missing as error:
        sys.exit(f"results_table: {error}")
