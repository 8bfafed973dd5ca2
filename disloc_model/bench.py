import math
import os
import subprocess
import sys
from pathlib import Path

from disloc_trim import procedure
from disloc_trim.codes import CODES, UNTRIMMED, bits, pattern, pick_code
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder
from disloc_trim.spice import ERRORS

from .fit import (EDGES, FLAG_SEGMENTS, TOP_SEGMENTS, TWIN_SEGMENTS, FitError, Parameters, emission, figures, fit_keeper,
                  fit_supply_terms, offsets, slope, thermal_voltage)

TEMPERATURES = (0.0, 27.0, 85.0)
CURRENT = 100e-9  # A, forced through the core's segments
V_HOLD = 2.0  # V, within the hold's release range of 1.5 to 2.4 V
STEP = 0.05  # V, half of each supply step
APPROACH = (0.12, 0.08, 0.05, 0.02)  # V below each rising threshold, stairs where the buffer's first stage starts to conduct
CORE_PORTS = "tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6"
CORE = f"xcore vdd vss {CORE_PORTS} disloc_core"
FOLLOWER = "sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6"  # MN1 and MN3 of disloc_sense
TOP = "circuits/disloc.spice"
CORE_SCHEMATIC = "circuits/disloc_core.spice"
THRESHOLD = "benches/threshold.sp"
FLAG_BENCH = "benches/flag.sp"
CODE_FILE = "$ROOT/benches/code00000.sp"
CONTROL = ".control"
DEFAULTS_CORNER = "tt"  # the card that model/disloc.va carries as its defaults
DEFAULTS_CODES = (-16, 0, 15)


def run(folder, stem, body, names):
    """One ngspice deck in folder. Returns the named figures it printed."""
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=1800)
    (Path(folder) / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or (error := ERRORS.search(done.stdout + done.stderr)):
        raise FitError(f"ngspice failed on {deck}: {error.group(0) if done.returncode == 0 else f'exit {done.returncode}'}")
    try:
        return figures(done.stdout, names)
    except FitError as error:
        raise FitError(f"{deck}: {error}") from None


def head(header, netlist, title):
    return "\n".join([title, f".include \"{header}\"", f".include \"{netlist}\"", ""])


def macro_head(header, cells, top, title):
    return "\n".join([title, f".include \"{header}\"", f".include \"{cells}\"", f".include \"{top}\"",
                      "xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc", ""])


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise FitError(f"{path}: expected {columns} named columns on the first line")
    try:
        return [tuple(float(word) for word in words) for words in lines[1:]]
    except ValueError:
        raise FitError(f"{path}: a row is not {columns} numbers") from None


# BLOCK DECKS

def composite(header, netlist):
    """V_F, its log slope and I_c of the two composite diodes at their crossing, at each temperature."""
    lines = [head(header, netlist, "Disloc model: composite diodes"),
             "iref vdd g1s dc 100n", "vsense g1s g1 0", f"xmn1 g1 g1 e1 e1 {FOLLOWER}",
             "fcopy vdd g3 vsense 1", f"xmn3 g3 g3 r2t r2t {FOLLOWER}",
             CORE.replace(" g e1", " coreg e1"), "vsupply vdd 0 {vdd}", "vground vss 0 0", ".control"]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp:g}", "dc iref 30n 300n 1n", "let diff = v(g1) - v(g3)",
                  f"meas dc m_ic_{index} when diff=0", f"meas dc m_vf_{index} find v(g1) when diff=0",
                  f"let high = m_ic_{index}*1.2", f"let low = m_ic_{index}/1.2",
                  f"meas dc m_high_{index} find v(g1) at=$&high", f"meas dc m_low_{index} find v(g1) at=$&low",
                  f"let ic_{index} = m_ic_{index}", f"let vf_{index} = m_vf_{index}",
                  f"let dvf_dlni_{index} = (m_high_{index} - m_low_{index})/(2*ln(1.2))",
                  f"print ic_{index} vf_{index} dvf_dlni_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def segments(header, netlist):
    """Every series segment of the core from a forced current and the drop across it."""
    top = ["cvdd", "n1", "n2", "n3", "n4", "n5", "n6", "tap", "tap2"]
    twins = ["tap", "m1", "m2", "m3", "m4", "m5", "m6", "g"]
    flags = ["tap2", "k1", "k2", "k3", "k4", "k5", "k6", "gb"]
    lines = [head(header, netlist, "Disloc model: core segments"),
             CORE.replace("xcore vdd", "xcore cvdd"), "vground vss 0 0",
             "itop vss cvdd dc 0", "ibranch vss g dc 0", "iflag vss gb dc 0", "iptat vss r2t dc 0", "iptatb vss r2tb dc 0",
             ".control", f"let current = {CURRENT:g}"]

    def drops(names, nodes, sign):
        return [f"let {name} = {sign}*(v({first}) - v({second}))/current" for name, first, second in zip(names, nodes, nodes[1:])]

    lines += ["alter itop dc = $&current", "op", *drops([*TOP_SEGMENTS, "r_a"], top, 1),
              "let r_b = v(tap2)/current", f"print {' '.join(TOP_SEGMENTS)} r_a r_b", "alter itop dc = 0"]
    lines += ["alter ibranch dc = $&current", "op", *drops(TWIN_SEGMENTS, twins, -1),
              f"print {' '.join(TWIN_SEGMENTS)}", "alter ibranch dc = 0"]
    lines += ["alter iflag dc = $&current", "op", *drops(FLAG_SEGMENTS, flags, -1),
              f"print {' '.join(FLAG_SEGMENTS)}", "alter iflag dc = 0"]
    lines += ["alter iptat dc = $&current", "alter iptatb dc = $&current", "op",
              "let r_2 = (v(r2t) - v(xcore.e3))/current", "let r_2b = (v(r2tb) - v(xcore.e3b))/current", "print r_2 r_2b"]
    return "\n".join(lines + [".endc", ".end", ""])


def buffer_trips(header, netlist, cases, vf):
    """Level of d at which the buffer alone switches, one buffer for each (edge, supply) case.

    A slow triangle of d rather than a DC sweep, because the buffer has hysteresis at d and a
    DC sweep can settle on either branch. d is read from the triangle's equation at the edge.
    """
    lines = [head(header, netlist, "Disloc model: buffer trip levels"), "vground vss 0 0", f"vg g 0 {vf:.6f}"]
    control = [".control", "tran 1u 10m 0 2u"]
    for edge, supply in cases:
        top = supply - 0.05
        rate = (top - 0.5) / 5e-3
        lines += [f"xbuffer_{edge} vdd_{edge} vss d_{edge} share_{edge} g vok_{edge} lock_{edge} hold_{edge} disloc_buffer",
                  f"vsupply_{edge} vdd_{edge} 0 {supply:.6f}", f"vd_{edge} d_{edge} 0 pwl(0 0.5 5m {top:.6f} 10m 0.5)",
                  f"vshare_{edge} share_{edge} vdd_{edge} 0", f"cload_{edge} vok_{edge} vss 1p"]
        control.append(f"let above_{edge} = v(vok_{edge}) - 0.5*v(vdd_{edge})")
        if edge in ("rise", "bo_rise"):
            control += [f"meas tran m_{edge} when above_{edge}=0 rise=1", f"let trip_{edge} = 0.5 + m_{edge}*{rate:.6f}"]
        else:
            control += [f"meas tran m_{edge} when above_{edge}=0 fall=1", f"let trip_{edge} = {top:.6f} - (m_{edge} - 5m)*{rate:.6f}"]
        control.append(f"print trip_{edge}")
    return "\n".join(lines + control + [".endc", ".end", ""])


def ties(released, flag_released):
    """Core ports tied as the switches tie them at code 00000 in one state.

    s4 is in and s3 to s0 are shorted, so t4 and u4 are shorted and the other twins are in. In
    lockout th is shorted and rh is in, released the other way round, and fh is in while bod is high.
    """
    top = "vdd n2 n2 n2 n2 n2" if released else "n1 n2 n2 n2 n2 n2"
    twins = "m1 m1 m3 m4 m5 m6" if released else "tap tap m3 m4 m5 m6"
    flags = "tap2 tap2 k3 k4 k5 k6" if released and flag_released else "k1 k1 k3 k4 k5 k6"
    return f"tap tap2 g e1 e2 r2t gb e1b e2b r2tb {top} {twins} {flags}"


def static_decisions(header, netlist, trips, window):
    """Supply at which d or db of the tied core and both senses reaches the buffer's trip level."""
    lines = [head(header, netlist, "Disloc model: static decisions"),
             ".subckt tied vdd vss d db " + " ".join(f"{name}" for name in CORE_PORTS.split()),
             f"xcore vdd vss {CORE_PORTS} disloc_core",
             "xsense vdd vss g e1 e2 r2t d vdd disloc_sense", "xsenseb vdd vss gb e1b e2b r2tb db vdd disloc_sense",
             "cd d vss 20f", "cdb db vss 20f", ".ends tied"]
    control = [".control", f"dc vsupply {window[0]:.4f} {window[1]:.4f} 0.5m"]
    states = {}
    for edge, trip in trips.items():
        states.setdefault(EDGES[edge], []).append((edge, trip))
    for index, (state, edges) in enumerate(states.items()):
        nets = " ".join(net if net == "vdd" else f"{net}_{index}" for net in ties(*state).split())
        lines.append(f"xtied{index} vdd vss d{index} db{index} {nets} tied")
        for edge, trip in edges:
            node = f"db{index}" if edge.startswith("bo_") else f"d{index}"
            control += [f"meas dc m_{edge} when v({node})={trip:.6f} rise=1", f"let static_{edge} = m_{edge}", f"print static_{edge}"]
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    return "\n".join(lines + control + [".endc", ".end", ""])


# MACRO DECKS

def bench_deck(path, header, cells, top):
    """A deck of benches/, one behind the rows, on the given top: the transistors' or the model's."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT/circuits/disloc.spice", str(top)).replace("$ROOT", str(Path.cwd()))
    if str(top) not in body:
        raise FitError(f"{path} no longer includes circuits/disloc.spice")
    return "\n".join([lines[0], f".include \"{header}\"", f".include \"{cells}\"", body, ""])


def threshold_deck(header, cells, top):
    return bench_deck(THRESHOLD, header, cells, top)


def code_pins(code):
    """Trim pins tied through 1 kOhm as the code asks, with the bench's 1 pF on vok and bod."""
    lines = [f"* CODE {pattern(code)} AND LOAD"]
    lines += [f"rtrim{bit} trim{bit} {'vdd' if level else 'vss'} 1k" for bit, level in zip((4, 3, 2, 1, 0), bits(code))]
    return "\n".join(lines + ["cload vok vss 1p", "cbod bod vss 1p", ""])


def triangle_deck(header, cells, top, code, temp, path=None):
    """benches/threshold.sp, or another bench on slow ramps, at another code and temperature."""
    path = path or THRESHOLD
    deck = bench_deck(path, header, cells, top)
    code_line = f".include {CODE_FILE.replace('$ROOT', str(Path.cwd()))}"
    if deck.count(code_line) != 1 or deck.count(CONTROL) != 1:
        raise FitError(f"{path} no longer includes {CODE_FILE} once ahead of one control section")
    deck = deck.replace(code_line, code_pins(code))
    return deck.replace(CONTROL, f"{CONTROL}\noption temp={temp:g}")


def supply_lines(points):
    """A 10 Ohm source through a meter, on a piecewise linear supply of (time, volts) points."""
    pairs = " ".join(f"{time:.9g} {volts:.6f}" for time, volts in points)
    return ["vsource source 0 pwl(0 0 10u 0 " + pairs + ")", "rsource source supply 10", "vmeter supply vdd 0", "vground vss 0 0",
            code_pins(UNTRIMMED)]


def step_deck(header, cells, top, levels):
    """Responses of vok and bod to 100 mV supply steps centred on each of their four thresholds.

    Every step starts after 2 ms at its first level, and the flag is released at 150 mV above
    its release level ahead of its falling step. Steps have 1 us edges, and each response is
    timed from the step's midpoint.
    """
    rise, fall, bo_fall, bo_rise = (levels[name] for name in ("vth_rise_v", "vth_fall_v", "vbo_fall_v", "vbo_rise_v"))
    steps = [  # (time of the step, output, edge)
        (3e-3, "vok", "rise"),
        (8e-3, "bod", "rise"),
        (11e-3, "bod", "fall"),
        (15e-3, "vok", "fall"),
    ]
    points = [(1e-3, rise - STEP), (3e-3, rise - STEP), (3.001e-3, rise + STEP), (4e-3, rise + STEP),
              (4.5e-3, bo_rise + 0.15), (5.5e-3, bo_rise + 0.15),
              (6e-3, bo_fall + STEP), (8e-3, bo_fall + STEP), (8.001e-3, bo_fall - STEP), (9e-3, bo_fall - STEP),
              (9.5e-3, bo_rise - STEP), (11e-3, bo_rise - STEP), (11.001e-3, bo_rise + STEP), (12e-3, bo_rise + STEP),
              (12.5e-3, fall + STEP), (15e-3, fall + STEP), (15.001e-3, fall - STEP), (16e-3, fall - STEP)]
    lines = [macro_head(header, cells, top, "Disloc model: responses to 100 mV supply steps"), *supply_lines(points),
             ".control", "save v(vdd) v(vok) v(bod)", "tran 1u 16m 0 2u uic"]
    for start, output, edge in steps:
        name = f"response_{output}_{edge}_us"
        lines += [f"let above = v({output}) - 0.5*v(vdd)", "let crossing = -1",
                  f"meas tran crossing when above=0 {edge}=1 td={start - 1e-3:.6f}",
                  f"if crossing lt {start:.6f} or crossing gt {start + 1e-3:.6f}",
                  f"  echo \"ERROR: {name}, {output} does not follow the step at {start * 1e3:g} ms\"", "  quit 1", "end",
                  f"let {name} = (crossing - {start + 0.5e-6:.9g})*1e6", f"print {name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def staircase_levels(thresholds):
    """Stairs of 0.2 V up to 4.4 V and back, with more stairs below each rising threshold.

    A stair is moved 40 mV clear of a threshold that the run crosses next, or 15 mV below a rising
    one, because the decision there takes longer than a stair. Stairs within 5 mV of the one
    below are dropped.
    """
    rising = [thresholds["vth_rise_v"], thresholds["vbo_rise_v"]]
    falling = [thresholds["vth_fall_v"], thresholds["vbo_fall_v"]]
    stairs = [round(0.2 * step, 3) for step in range(1, 23)]
    up = sorted(stairs + [threshold - below for threshold in rising for below in APPROACH])
    for index, level in enumerate(up):
        for threshold in rising:
            if threshold - 0.015 < level < threshold + 0.04:
                up[index] = threshold + 0.04
    up.sort()
    up = [level for below, level in zip([-1.0, *up], up) if level - below > 0.005]
    down = stairs[-2::-1]
    for index, level in enumerate(down):
        for threshold in falling:
            if abs(level - threshold) < 0.04:
                down[index] = threshold + (0.04 if level >= threshold else -0.04)
    return up + down


def staircase_deck(header, cells, top, levels, stair=8e-3):
    """Static supply current on each stair, averaged over its last 2 ms, with both outputs at its end."""
    points, start = [], 10e-6
    for index, level in enumerate(levels):
        points += [(start + index * stair + 50e-6, level), (start + (index + 1) * stair, level)]
    lines = [macro_head(header, cells, top, "Disloc model: supply current on a staircase"), *supply_lines(points), ".control", "save i(vmeter) v(vdd) v(vok) v(bod)", f"tran 50u {points[-1][0]:.6f} 0 100u uic"]
    for index in range(len(levels)):
        end = start + (index + 1) * stair
        lines += [f"meas tran m_iq_{index} avg i(vmeter) from={end - 2e-3:.9g} to={end:.9g}",
                  f"meas tran m_vok_{index} find v(vok) at={end - 0.1e-3:.9g}", f"meas tran m_bod_{index} find v(bod) at={end - 0.1e-3:.9g}",
                  f"let iq_{index} = m_iq_{index}", f"let vok_{index} = m_vok_{index}", f"let bod_{index} = m_bod_{index}",
                  f"print iq_{index} vok_{index} bod_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def staircase_names(levels):
    return [f"{kind}_{index}" for index in range(len(levels)) for kind in ("iq", "vok", "bod")]


def pin_deck(header, cells, top):
    """trim4 swept from 0 V to the supply at 100 V/s and held there, the other pins tied low."""
    lines = [macro_head(header, cells, top, "Disloc model: trim pin current"),
             "vsource supply 0 pwl(0 0 10u 0 1m {vdd})", "rsource supply vdd 10", "vground vss 0 0",
             "vpin drive 0 pwl(0 0 5m 0 {5m + vdd/100} {vdd} {10m + vdd/100} {vdd})", "vmeter drive trim4 0",
             *[f"rtrim{bit} trim{bit} vss 1k" for bit in (3, 2, 1, 0)], "cload vok vss 1p", "cbod bod vss 1p",
             ".csparam stop = {10m + vdd/100}",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(trim4) i(vmeter)", "tran 20u $&stop 0 20u uic",
             "wrdata pin_sweep.txt v(trim4) i(vmeter)", "let pin_sweep_points = length(v(trim4))", "print pin_sweep_points"]
    return "\n".join(lines + [".endc", ".end", ""])


def pin_points(folder, stem, header, cells, top):
    """(pin, current) on the sweep and the hold after it."""
    run(folder, stem, pin_deck(header, cells, top), ["pin_sweep_points"])
    table = Path(folder) / f"{stem}.txt"
    (Path(folder) / "pin_sweep.txt").replace(table)
    return [(pin, current) for time, pin, current in read_table(table, 3) if time >= 5e-3]


def model_top(folder, card, name="model_top.spice"):
    path = Path(folder) / name
    path.write_text("\n".join([card, ".subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok bod",
                               "ndut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod dislocmodel", ".ends disloc", ""]))
    return path


# FIT

def fit(folder, header, netlist, corner_temp):
    """Parameters of the static decisions from block decks: diodes, segments, buffer trips and tied senses."""
    names = [f"{kind}_{index}" for index in range(3) for kind in ("ic", "vf", "dvf_dlni")]
    diodes = run(folder, "composite", composite(header, netlist), names)
    resistors = run(folder, "segments", segments(header, netlist), [*TOP_SEGMENTS, "r_a", "r_b", *TWIN_SEGMENTS, *FLAG_SEGMENTS, "r_2", "r_2b"])
    if any(value <= 0 for value in resistors.values()):
        raise FitError(f"a core segment reads zero or negative: {resistors}")

    vfs = [diodes[f"vf_{index}"] for index in range(3)]
    dvf_dt = slope(TEMPERATURES, vfs)
    nearest = min(range(3), key=lambda index: abs(TEMPERATURES[index] - corner_temp))
    vf = vfs[nearest] + dvf_dt * (corner_temp - TEMPERATURES[nearest])
    nf = sum(emission(diodes[f"ic_{index}"], resistors["r_2"], temp) for index, temp in enumerate(TEMPERATURES)) / 3
    mf = sum(diodes[f"dvf_dlni_{index}"] / thermal_voltage(temp) for index, temp in enumerate(TEMPERATURES)) / 3
    ideal = Parameters(vf, dvf_dt, nf, mf, corner_temp, resistors, {}, V_HOLD)

    guesses = {edge: ideal.threshold(edge, corner_temp) for edge in EDGES}
    trips = run(folder, "buffer_trips", buffer_trips(header, netlist, guesses.items(), vf), [f"trip_{edge}" for edge in EDGES])
    window = (min(guesses.values()) - 0.15, max(guesses.values()) + 0.15)
    statics = run(folder, "static_decisions", static_decisions(header, netlist, {edge: trips[f"trip_{edge}"] for edge in EDGES}, window),
                  [f"static_{edge}" for edge in EDGES])
    return Parameters(vf, dvf_dt, nf, mf, corner_temp, resistors,
                      offsets(ideal, {edge: statics[f"static_{edge}"] for edge in EDGES}, corner_temp), V_HOLD)


def code_ratios(parameters, celsius):
    """The trim procedure's ratios; the model's own while disloc_trim cannot read the core."""
    try:
        return procedure.code_ratios(read_ladder(CORE_SCHEMATIC))
    except TrimError as error:
        print(f"disloc-model: the code is picked from the model's own ratios, because disloc_trim reads no ladder: {error}",
              file=sys.stderr)
    untrimmed = parameters.threshold("rise", celsius)
    return {code: parameters.threshold("rise", celsius, code) / untrimmed for code in CODES}


def staircase_points(levels, found):
    """(supply, main released, flag released, current) on each stair."""
    points = []
    for index, level in enumerate(levels):
        released = 1.0 if found[f"vok_{index}"] > 0.5 * level else 0.0
        flag_released = released if found[f"bod_{index}"] < 0.5 * level else 0.0
        points.append((level, released, flag_released, found[f"iq_{index}"]))
    return points


def keeper_figures(points):
    """Highest keeper current, the pin level at which it has halved and the current at the supply."""
    peak = max(current for _, current in points)
    beyond = points[[current for _, current in points].index(peak):]
    trip = next((pin for pin, current in beyond if current < 0.5 * peak), None)
    if trip is None:
        raise FitError("the keeper does not let go on the pin sweep")
    return peak, trip, points[-1][1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m disloc_model bench (under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST, "
              "SIGNOFF_DIR and SIGNOFF_TEMP set)", file=sys.stderr)
        return 2
    try:
        values = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "TEMP")}
        if missing := [name for name, value in values.items() if not value]:
            raise FitError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
        folder, corner_temp = Path(values["DIR"]), float(values["TEMP"])
        header, netlist = values["HEADER"], values["NETLIST"]
        for path in (header, netlist, TOP, THRESHOLD, FLAG_BENCH):
            if not Path(path).is_file():
                raise FitError(f"{path} does not exist")
        transistors_top = Path(TOP).resolve()

        # STATIC DECISIONS
        static = fit(folder, header, netlist, corner_temp)

        # TRANSISTORS
        names = ["vth_rise_v", "vth_fall_v"]
        transistors = run(folder, "threshold", threshold_deck(header, netlist, transistors_top), names)
        flag_names = ["vbo_fall_v", "vbo_rise_v"]
        transistors |= run(folder, "flag", bench_deck(FLAG_BENCH, header, netlist, transistors_top), flag_names)
        step_names = [f"response_{output}_{edge}_us" for output in ("vok", "bod") for edge in ("rise", "fall")]
        transistors |= run(folder, "step", step_deck(header, netlist, transistors_top, transistors), step_names)
        levels = staircase_levels(transistors)
        stairs = run(folder, "staircase", staircase_deck(header, netlist, transistors_top, levels), staircase_names(levels))
        pins = pin_points(folder, "pin", header, netlist, transistors_top)

        # DYNAMICS, SUPPLY CURRENT AND PINS
        # The model's state crosses half supply tau ln 2 after its decision.
        taus = {"tau_rise": transistors["response_vok_rise_us"], "tau_fall": transistors["response_vok_fall_us"],
                "tau_bo_rise": transistors["response_bod_fall_us"], "tau_bo_fall": transistors["response_bod_rise_us"]}
        if any(value <= 0 for value in taus.values()):
            raise FitError(f"a response of the transistors is not positive: {taus}")
        others = {name: value * 1e-6 / math.log(2) for name, value in taus.items()}
        others |= fit_keeper(pins, max(point[0] for point in pins))
        points = staircase_points(levels, stairs)
        others |= fit_supply_terms(static, corner_temp, points)
        parameters = Parameters(static.vf, static.dvf_dt, static.nf, static.mf, corner_temp, static.resistors, static.offsets,
                                V_HOLD, others)
        card = parameters.model_card()
        (folder / "model.params").write_text(card + "\n")
        top = model_top(folder, card)

        # MODEL
        model = run(folder, "model_threshold", threshold_deck(header, netlist, top), names)
        model |= run(folder, "model_flag", bench_deck(FLAG_BENCH, header, netlist, top), flag_names)
        model |= run(folder, "model_step", step_deck(header, netlist, top, model), step_names)
        model_stairs = run(folder, "model_staircase", staircase_deck(header, netlist, top, levels), staircase_names(levels))
        model_pins = pin_points(folder, "model_pin", header, netlist, top)

        # TRIMMED THRESHOLDS AT 0 AND 85 C, TRIMMED FLAG AT THE CORNER
        code, _, _ = pick_code(transistors["vth_rise_v"], code_ratios(parameters, corner_temp), procedure.TARGET)
        trimmed = {}
        for label, cells_top in (("model", top), ("transistors", transistors_top)):
            for temp in (0, 85):
                trimmed[label, temp] = run(folder, f"trimmed_{label}_{temp}c", triangle_deck(header, netlist, cells_top, code, temp),
                                           names)["vth_rise_v"]
            trimmed[label, "flag"] = run(folder, f"trimmed_{label}_flag",
                                         triangle_deck(header, netlist, cells_top, code, corner_temp, FLAG_BENCH), flag_names)["vbo_fall_v"]

        # SHIPPED DEFAULTS
        # A card with no parameters at the corner whose fit the defaults are, over the trim range,
        # each edge read on the trim procedure's slow window
        defaults = {}
        if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER:
            ladder = read_ladder(CORE_SCHEMATIC)
            ratios = procedure.code_ratios(ladder)
            bare = model_top(folder, ".model dislocmodel disloc", "defaults_top.spice")
            edges = {}
            for label, cells_top in (("model", bare), ("transistors", transistors_top)):
                setup = procedure.Setup(folder, header, netlist, cells_top, ladder)
                edges |= procedure.thresholds(setup, f"defaults_{label}", [
                    (f"{label}_{pattern(one)}", one, corner_temp, procedure.window(transistors["vth_rise_v"] * ratios[one]))
                    for one in DEFAULTS_CODES])
            defaults = {one: edges[f"model_{pattern(one)}"] - edges[f"transistors_{pattern(one)}"] for one in DEFAULTS_CODES}
    except (FitError, TrimError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"disloc-model: {error}", file=sys.stderr)
        return 1

    print(card)
    print(f"vf_v = {parameters.vf:.6f}")
    print(f"dvf_dt_mv_per_k = {parameters.dvf_dt * 1e3:.5f}")
    print(f"nf = {parameters.nf:.5f}")
    print(f"mf = {parameters.mf:.5f}")
    for name, value in parameters.offsets.items():
        print(f"{name}_mv = {value * 1e3:.3f}")

    # THRESHOLDS
    for name in ("vth_rise", "vth_fall", "vbo_fall", "vbo_rise"):
        print(f"{name}_model_v = {model[name + '_v']:.6f}")
        print(f"{name}_transistors_v = {transistors[name + '_v']:.6f}")
    print(f"hysteresis_model_v = {model['vth_rise_v'] - model['vth_fall_v']:.6f}")
    print(f"flag_hysteresis_model_v = {model['vbo_rise_v'] - model['vbo_fall_v']:.6f}")
    print(f"vth_error_mv = {abs(model['vth_rise_v'] - transistors['vth_rise_v']) * 1e3:.3f}")
    print(f"vth_fall_error_mv = {abs(model['vth_fall_v'] - transistors['vth_fall_v']) * 1e3:.3f}")
    print(f"vbo_error_mv = {abs(model['vbo_fall_v'] - transistors['vbo_fall_v']) * 1e3:.3f}")
    print(f"vbo_rise_error_mv = {abs(model['vbo_rise_v'] - transistors['vbo_rise_v']) * 1e3:.3f}")

    # RESPONSES
    for name in step_names:
        print(f"{name[:-3]}_model_us = {model[name]:.3f}")
        print(f"{name[:-3]}_transistors_us = {transistors[name]:.3f}")
    print(f"response_error_max_us = {max(abs(model[name] - transistors[name]) for name in step_names):.3f}")

    # SUPPLY CURRENT
    errors = [(abs(model_stairs[f"iq_{index}"] - stairs[f"iq_{index}"]), level) for index, level in enumerate(levels)]
    at_3v6 = min(range(len(levels)), key=lambda index: abs(levels[index] - 3.6))
    print(f"iq_3v6_model_ua = {model_stairs[f'iq_{at_3v6}'] * 1e6:.4f}")
    print(f"iq_3v6_transistors_ua = {stairs[f'iq_{at_3v6}'] * 1e6:.4f}")
    print(f"iq_error_max_na = {max(errors)[0] * 1e9:.2f}")
    print(f"iq_error_worst_v = {max(errors)[1]:.3f}")

    # TRIM PINS
    for label, found in (("model", model_pins), ("transistors", pins)):
        peak, trip, high = keeper_figures(found)
        print(f"pin_keeper_{label}_ua = {peak * 1e6:.4f}")
        print(f"pin_keeper_half_{label}_v = {trip:.4f}")
        print(f"pin_high_{label}_pa = {high * 1e12:.3f}")

    # TRIMMED
    print(f"trim_code = {code:d}")
    for temp in (0, 85):
        print(f"vth_trimmed_model_{temp}c_v = {trimmed['model', temp]:.6f}")
        print(f"vth_trimmed_error_{temp}c_mv = {abs(trimmed['model', temp] - trimmed['transistors', temp]) * 1e3:.3f}")
    print(f"vbo_trimmed_model_v = {trimmed['model', 'flag']:.6f}")
    print(f"vbo_trimmed_error_mv = {abs(trimmed['model', 'flag'] - trimmed['transistors', 'flag']) * 1e3:.3f}")

    # SHIPPED DEFAULTS
    if defaults:
        for one, error in defaults.items():
            print(f"default_card_offset_{pattern(one)}_mv = {error * 1e3:.3f}")
        print(f"default_card_error_mv = {max(abs(error) for error in defaults.values()) * 1e3:.3f}")
    return 0
