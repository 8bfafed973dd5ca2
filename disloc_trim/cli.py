import argparse
import os
import sys
from pathlib import Path

from . import procedure, spice
from .codes import CODES, pattern, pick_code
from .errors import TrimError
from .ladder import read_devices, read_ladder
from .spice import TOP_PORTS

LEAF_CELLS = ("disloc_core", "disloc_sense", "disloc_switch", "disloc_buffer", "disloc_flag")

# The simulated core holds each series chain of resistor units as one instance, because ngspice
# finds false states of the PDK's resistor model on the links between units (make netlists).
SIMULATED_CORE = "build/netlists/disloc_core.spice"


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="disloc-trim", description="Trim of the Disloc rising threshold to 3.000 V.")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="the whole procedure under signoff, from its SIGNOFF_* variables, and on the end parts")
    measure = commands.add_parser("measure", help="the whole procedure on one mismatch sample, with a header of its own")
    table = commands.add_parser("codes", help="the ladder's ratio for every code, and the pick for a threshold")
    for command in (bench, measure, table):
        command.add_argument("--core", default="circuits/disloc_core.spice", help="netlist holding disloc_core")
    for command in (bench, measure):
        command.add_argument("--top", default="circuits/disloc.spice", help="netlist holding the top cell disloc")

    measure.add_argument("--seed", type=int, required=True, help="mismatch seed, 1 or more")
    measure.add_argument("--process", default="tt")
    measure.add_argument("--res", default="typ", help="typ, high or low")
    measure.add_argument("--cap", default="typ", help="typ, high or low")
    measure.add_argument("--vdd", type=float, default=3.6, help="the header's vdd parameter, V")
    measure.add_argument("--options", default="reltol=1e-4 method=gear trtol=1", help="more .option settings, by default those of signoff/disloc.toml")
    measure.add_argument("--cells", nargs="+", help=f"netlists of the leaf cells (default {SIMULATED_CORE} and circuits/CELL.spice)")
    measure.add_argument("--dir", help="work folder (default build/disloc_trim/seedN)")
    measure.add_argument("--ends", action="store_true", help="also run the parts at both ends of the untrimmed window")
    measure.add_argument("--powerups", action="store_true", help="also run the fast power-ups that stop under the part's edges")
    measure.add_argument("--temp", type=float, default=procedure.TRIM_TEMP, help="temperature of the fast power-ups, C (0, 27 or 85)")
    bench.add_argument("--powerup-seeds", type=int, default=0, help="run the fast power-ups on the samples up to this seed, at the corner's temperature")

    table.add_argument("--vth", type=float, help="untrimmed rising threshold, V")
    return parser.parse_args(argv)


def _file(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise TrimError(f"{what} {path} does not exist")
    return path


def _top(path):
    path = _file(path, "top netlist")
    ports, devices = read_devices(path, "disloc")
    if ports != TOP_PORTS:
        raise TrimError(f"{path}: disloc has the ports {' '.join(ports)}, not {' '.join(TOP_PORTS)}")
    if not devices:
        raise TrimError(f"{path}: the subcircuit disloc is empty")
    return path


def _cells(path):
    """SIGNOFF_NETLIST must define every leaf cell, else ngspice stops on the top's instances."""
    defined = {line.split()[1].lower() for line in path.read_text(errors="replace").splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    if missing := [cell for cell in LEAF_CELLS if cell not in defined]:
        raise TrimError(f"SIGNOFF_NETLIST {path} defines no {', '.join(missing)}; the trim bench's cell list must name every leaf cell")
    return path


def _signoff_setup(options):
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise TrimError(f"{name} is not set; the bench subcommand runs under signoff sim, and measure runs on its own")
        values[name] = Path(os.environ[name]).resolve()
    if not values["SIGNOFF_DIR"].is_dir():
        raise TrimError(f"SIGNOFF_DIR {values['SIGNOFF_DIR']} is not a folder")
    core = _file(options.core, "core netlist")
    return procedure.Setup(values["SIGNOFF_DIR"], _file(values["SIGNOFF_HEADER"], "SIGNOFF_HEADER"),
                           _cells(_file(values["SIGNOFF_NETLIST"], "SIGNOFF_NETLIST")), _top(options.top), read_ladder(core), core)


def _signoff_seed():
    text = os.environ.get("SIGNOFF_SEED", "1")
    if not text.isdigit():
        raise TrimError(f"SIGNOFF_SEED {text!r} is not a seed")
    return int(text)


def _signoff_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise TrimError("SIGNOFF_TEMP is not set; the bench subcommand runs under signoff sim")
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None


def _own_setup(options):
    if options.seed < 1:
        raise TrimError(f"seed {options.seed} is not 1 or more")
    core = _file(options.core, "core netlist")
    ladder = read_ladder(core)
    top = _top(options.top)
    if options.cells:
        sources = [_file(path, "cell netlist") for path in options.cells]
    else:
        sources = [_file(SIMULATED_CORE, "simulated core netlist (make netlists writes it)")]
        sources += [_file(f"circuits/{cell}.spice", "cell netlist") for cell in LEAF_CELLS if cell != "disloc_core"]
    folder = Path(options.dir or f"build/disloc_trim/seed{options.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.INIT_LINES) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(spice.kit_header(options.process, options.res, options.cap, options.seed, vdd=options.vdd, options=options.options))
    cells.write_text("".join(path.read_text() + "\n" for path in sources))
    return procedure.Setup(folder, header, cells, top, ladder, core)


def _codes(options):
    ladder = read_ladder(_file(options.core, "core netlist"))
    ratios, falls = procedure.code_ratios(ladder), procedure.vbo_ratios(ladder)
    print("code  pattern  N         R1+R_th_mohm  ratio     vbo_ratio" + ("  vth_v" if options.vth else ""))
    for code in CODES:
        row = f"{code:+4d}  {pattern(code)}    {ladder.ratio_n(code):.6f}  {ladder.supply_branch(code) / 1e6:.6f}      {ratios[code]:.6f}  {falls[code]:.6f}"
        print(row + (f"   {options.vth * ratios[code]:.4f}" if options.vth else ""))
    if options.vth:
        code, predicted, reachable = pick_code(options.vth, ratios, procedure.TARGET)
        print(f"pick {pattern(code)} ({code:+d}), predicted {predicted:.4f} V" + ("" if reachable else ", 3.000 V out of reach"))


def main(argv=None):
    options = _arguments(sys.argv[1:] if argv is None else argv)
    try:
        if options.command == "codes":
            _codes(options)
            return 0
        setup = _signoff_setup(options) if options.command == "bench" else _own_setup(options)

        # The listed codes and the end parts are cases of the design, not of a sample, so under
        # signoff they run on the first seed of each corner only.
        seed = _signoff_seed() if options.command == "bench" else options.seed
        first = options.command != "bench" or seed == 1
        if options.command == "bench":
            temp = _signoff_temperature() if seed <= options.powerup_seeds else None
        else:
            temp = options.temp if options.powerups else None
        result = procedure.run(setup, listed=first, powerup_temp=temp)
        ends = procedure.end_parts(setup, result) if (options.command == "bench" and first) or getattr(options, "ends", False) else {}
    except TrimError as error:
        print(f"disloc-trim: {error}", file=sys.stderr)
        return 1
    print(f"disloc-trim: untrimmed {result.vth_untrimmed:.4f} V, code {pattern(result.code)} ({result.code:+d}) "
          f"predicted at {result.predicted:.4f} V", file=sys.stderr)
    rows = result.figures()
    for part, one in ends.items():
        print(f"disloc-trim: {part} part untrimmed {one.vth_untrimmed:.4f} V, code {pattern(one.code)} ({one.code:+d})", file=sys.stderr)
        rows += one.end_figures(part)
    for name, value in rows:
        print(f"{name} = {value}")
    return 0
