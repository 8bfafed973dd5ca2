import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

from disloc_trim import procedure
from disloc_trim.codes import CODES, pattern, pick_code
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder

from .bench import CORE_SCHEMATIC, THRESHOLD, TOP, code_ratios, fit, model_top, run, triangle_deck
from .fit import FitError

TEMPERATURES = tuple(float(temp) for temp in range(0, 90, 5))  # C
TRIM_TEMP = procedure.TRIM_TEMP
USAGE = ("usage: python3 -m disloc_model sweep temperature|codes (under signoff, with SIGNOFF_HEADER, "
         "SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set; DISLOC_SWEEP_JOBS ngspice processes at once, 2 by default)")


def points(jobs, tasks):
    """Runs (key, function) tasks, jobs at once. Returns {key: result or the error's text}."""
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function): key for key, function in tasks}
        for future in concurrent.futures.as_completed(futures):
            try:
                found[futures[future]] = future.result()
            except (FitError, TrimError, OSError, subprocess.TimeoutExpired) as error:
                found[futures[future]] = f"{type(error).__name__}: {error}"
    return found


def write_table(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


# SWEEPS

def temperature(folder, header, cells, tops, parameters, jobs):
    """Rising and falling thresholds at code 00000 and at the code that trims the transistors at
    27 C, over 0 to 85 C, on the transistors and on the model."""
    names = ["vth_rise_v", "vth_fall_v"]

    def point(label, code, temp):
        stem = f"{label}_{pattern(code)}_{temp:g}c"
        return lambda: run(folder, stem, triangle_deck(header, cells, tops[label], code, temp), names)

    untrimmed = points(jobs, [((label, 0, temp), point(label, 0, temp)) for label in tops for temp in (*TEMPERATURES, TRIM_TEMP)])
    at_trim = untrimmed[("transistors", 0, TRIM_TEMP)]
    if isinstance(at_trim, str):
        raise FitError(f"no untrimmed threshold of the transistors at {TRIM_TEMP:g} C, so no code to trim to: {at_trim}")
    code, _, _ = pick_code(at_trim["vth_rise_v"], code_ratios(parameters, TRIM_TEMP), procedure.TARGET)
    if code == 0:
        return code, untrimmed
    trimmed = points(jobs, [((label, code, temp), point(label, code, temp)) for label in tops for temp in (*TEMPERATURES, TRIM_TEMP)])
    return code, untrimmed | trimmed


def codes(folder, header, cells, tops, jobs):
    """Rising threshold of every code at 27 C, on the transistors and on the model."""
    ladder = read_ladder(CORE_SCHEMATIC)
    ratios = procedure.code_ratios(ladder)

    def sweep(label):
        setup = procedure.Setup(folder, header, cells, tops[label], ladder)
        untrimmed = procedure.thresholds(setup, f"{label}_untrimmed", [(f"{label}_untrimmed", 0, TRIM_TEMP, procedure.FIRST_WINDOW)])[f"{label}_untrimmed"]
        requests = [(f"{label}_code_{pattern(code)}", code, TRIM_TEMP, procedure.window(untrimmed * ratios[code])) for code in CODES]
        return procedure.thresholds(setup, f"{label}_codes", requests)

    found = {}
    for label, result in points(jobs, [(label, lambda label=label: sweep(label)) for label in tops]).items():
        for code in CODES:
            found[(label, code, TRIM_TEMP)] = result if isinstance(result, str) else {"vth_rise_v": result[f"{label}_code_{pattern(code)}"]}
    return found


def main(argv):
    if len(argv) != 1 or argv[0] not in ("temperature", "codes"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "TEMP")}
        if missing := [name for name, value in values.items() if not value]:
            raise FitError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
        jobs = int(os.environ.get("DISLOC_SWEEP_JOBS", "2"))
        if jobs < 1:
            raise FitError(f"DISLOC_SWEEP_JOBS is {jobs}, it must be 1 or more")
        folder, header, cells = Path(values["DIR"]), values["HEADER"], values["NETLIST"]
        for path in (header, cells, TOP, THRESHOLD):
            if not Path(path).is_file():
                raise FitError(f"{path} does not exist")

        # MODEL AT THE CORNER
        parameters = fit(folder, header, cells, float(values["TEMP"]))
        card = parameters.model_card()
        (folder / "model.params").write_text(card + "\n")
        tops = {"transistors": Path(TOP).resolve(), "model": model_top(folder, card)}

        if argv[0] == "temperature":
            code, found = temperature(folder, header, cells, tops, parameters, jobs)
            print(f"trim_code = {code:d}")
        else:
            found = codes(folder, header, cells, tops, jobs)
    except (FitError, TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"disloc-model: {error}", file=sys.stderr)
        return 1

    # TABLE
    rows, failed = [], 0
    for (label, code, temp), result in sorted(found.items(), key=lambda item: (item[0][0], item[0][1], item[0][2])):
        if isinstance(result, str):
            failed += 1
            rows.append([label, pattern(code), code, f"{temp:g}", "", "", result])
        else:
            rows.append([label, pattern(code), code, f"{temp:g}", f"{result['vth_rise_v']:.6f}",
                         f"{result['vth_fall_v']:.6f}" if "vth_fall_v" in result else "", ""])
    table = folder / f"sweep_{argv[0]}.csv"
    write_table(table, ["view", "code", "code_value", "temp_c", "vth_rise_v", "vth_fall_v", "failure"], rows)
    print(f"points = {len(rows):d}")
    print(f"failed_points = {failed:d}")
    if failed:
        print(f"disloc-model: {failed} of {len(rows)} points failed, listed in {table}", file=sys.stderr)
        return 1
    return 0
