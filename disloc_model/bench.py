import os
import subprocess
import sys
from pathlib import Path

from disloc_trim import procedure
from disloc_trim.codes import pick_code
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder
from disloc_trim.spice import ERRORS

from .fit import TOP_SEGMENTS, TWIN_SEGMENTS, FitError, Parameters, emission, figures, offsets, slope

TEMPERATURES = (0.0, 27.0, 85.0)
CURRENT = 100e-9  # A, forced through the core's segments
V_HOLD = 2.0  # V, within the hold's release range of 1.5 to 2.4 V
CORE = "xcore vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 disloc_core"
FOLLOWER = "sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6"  # MN1 and MN3 of disloc_sense
TOP = "circuits/disloc.spice"
THRESHOLD = "benches/threshold.sp"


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
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


# BLOCK DECKS

def composite(header, netlist):
    """V_F and I_c of the two composite diodes at their crossing, at each temperature."""
    lines = [head(header, netlist, "Disloc model: composite diodes"),
             "iref vdd g1s dc 100n", "vsense g1s g1 0", f"xmn1 g1 g1 e1 e1 {FOLLOWER}",
             "fcopy vdd g3 vsense 1", f"xmn3 g3 g3 r2t r2t {FOLLOWER}",
             CORE.replace(" g e1", " coreg e1"), "vsupply vdd 0 {vdd}", "vground vss 0 0", ".control"]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp:g}", "dc iref 30n 300n 2n", "let diff = v(g1) - v(g3)",
                  f"meas dc m_ic_{index} when diff=0", f"meas dc m_vf_{index} find v(g1) when diff=0",
                  f"let ic_{index} = m_ic_{index}", f"let vf_{index} = m_vf_{index}", f"print ic_{index} vf_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def segments(header, netlist):
    """Every series segment of the core from a forced current and the drop across it."""
    top = ["cvdd", "n1", "n2", "n3", "n4", "n5", "n6", "tap"]
    twins = ["tap", "m1", "m2", "m3", "m4", "m5", "m6", "g"]
    lines = [head(header, netlist, "Disloc model: core segments"),
             CORE.replace("xcore vdd", "xcore cvdd"), "vground vss 0 0",
             "itop vss cvdd dc 0", "ibranch vss g dc 0", "iptat vss r2t dc 0", ".control",
             f"let current = {CURRENT:g}"]
    lines += ["alter itop dc = $&current", "op"]
    lines += [f"let {name} = (v({upper}) - v({lower}))/current" for name, upper, lower in zip(TOP_SEGMENTS, top, top[1:])]
    lines += ["let r_bot = v(tap)/current", f"print {' '.join(TOP_SEGMENTS)} r_bot"]
    lines += ["alter itop dc = 0", "alter ibranch dc = $&current", "op"]
    lines += [f"let {name} = (v({upper}) - v({lower}))/current" for name, lower, upper in zip(TWIN_SEGMENTS, twins, twins[1:])]
    lines += [f"print {' '.join(TWIN_SEGMENTS)}", "alter ibranch dc = 0", "alter iptat dc = $&current", "op",
              "let r_2 = (v(r2t) - v(xcore.e3))/current", "print r_2"]
    return "\n".join(lines + [".endc", ".end", ""])


def buffer_trip(header, netlist, supply, vf):
    """Level of d at which the buffer alone switches vok, rising and falling.

    A slow triangle of d rather than a DC sweep, because the buffer has hysteresis at d and a
    DC sweep can settle on either branch. d is read from the triangle's equation at each edge.
    """
    top = supply - 0.05
    slope = (top - 0.5) / 5e-3
    lines = [head(header, netlist, "Disloc model: buffer trip level"),
             "xbuffer vdd vss d share g vok lock hold disloc_buffer",
             f"vsupply vdd 0 {supply:.6f}", "vground vss 0 0",
             f"vd d 0 pwl(0 0.5 5m {top:.6f} 10m 0.5)",
             "vshare share vdd 0", f"vg g 0 {vf:.6f}", "cload vok vss 1p", ".control",
             "tran 1u 10m 0 2u", "let above = v(vok) - 0.5*v(vdd)",
             "meas tran m_rise when above=0 rise=1", "meas tran m_fall when above=0 fall=1",
             f"let d_rise = 0.5 + m_rise*{slope:.6f}", f"let d_fall = {top:.6f} - (m_fall - 5m)*{slope:.6f}",
             "print d_rise d_fall"]
    return "\n".join(lines + [".endc", ".end", ""])


# Core ports tied as the switches tie them at code 00000, so that the decision carries the sense
# and the buffer alone: in lockout s3 to s0, th and t4 are shorted, and released rh instead of th.
TIES = {
    "rise": "xcore vdd vss tap lo g e1 e2 r2t n1 n2 n2 n2 n2 n2 tap tap m3 m4 m5 m6 disloc_core",
    "fall": "xcore vdd vss tap lo g e1 e2 r2t vdd n2 n2 n2 n2 n2 m1 m1 m3 m4 m5 m6 disloc_core",
}


def sense_static(header, netlist, edge, d_trip, guess):
    """Supply at which d of the core and the sense reaches the buffer's trip level."""
    start, stop, step, direction = (guess - 0.08, guess + 0.08, "0.5m", "rise") if edge == "rise" else (guess + 0.08, guess - 0.08, "-0.5m", "fall")
    lines = [head(header, netlist, "Disloc model: static decision"), TIES[edge],
             "xsense vdd vss g e1 e2 r2t d share disloc_sense", "vshare share vdd 0", "cd d vss 20f",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", ".control",
             f"dc vsupply {start:.4f} {stop:.4f} {step}",
             f"meas dc m_static when v(d)={d_trip:.6f} {direction}=1",
             f"let static_{edge} = m_static", f"print static_{edge}"]
    return "\n".join(lines + [".endc", ".end", ""])


def threshold_deck(header, cells, top):
    """benches/threshold.sp, the deck behind the rows, on the given top: the transistors' or the model's."""
    text = Path(THRESHOLD).read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT/circuits/disloc.spice", str(top)).replace("$ROOT", str(Path.cwd()))
    if str(top) not in body:
        raise FitError(f"{THRESHOLD} no longer includes circuits/disloc.spice")
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{cells}\"\n{body}\n"


def model_top(folder, card):
    path = Path(folder) / "model_top.spice"
    path.write_text("\n".join([card, ".subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok",
                               "ndut vdd vss trim4 trim3 trim2 trim1 trim0 vok dislocmodel", ".ends disloc", ""]))
    return path


# FIT AND COMPARISON

def fit(folder, header, netlist, corner_temp):
    diodes = run(folder, "composite", composite(header, netlist), [f"{kind}_{index}" for index in range(3) for kind in ("ic", "vf")])
    resistors = run(folder, "segments", segments(header, netlist), [*TOP_SEGMENTS, "r_bot", *TWIN_SEGMENTS, "r_2"])
    if any(value <= 0 for value in resistors.values()):
        raise FitError(f"a core segment reads zero or negative: {resistors}")

    vfs = [diodes[f"vf_{index}"] for index in range(3)]
    currents = [diodes[f"ic_{index}"] for index in range(3)]
    dvf_dt = slope(TEMPERATURES, vfs)
    nearest = min(range(3), key=lambda index: abs(TEMPERATURES[index] - corner_temp))
    vf = vfs[nearest] + dvf_dt * (corner_temp - TEMPERATURES[nearest])
    nf = sum(emission(current, resistors["r_2"], temp) for current, temp in zip(currents, TEMPERATURES)) / 3
    ideal = Parameters(vf, dvf_dt, nf, corner_temp, resistors, 0.0, 0.0, V_HOLD)

    rise_guess = ideal.ratio_n() * ideal.bracket(corner_temp)
    fall_guess = ideal.ratio_n(True) * ideal.bracket(corner_temp, True)
    trip_rise = run(folder, "buffer_rise", buffer_trip(header, netlist, rise_guess, vf), ["d_rise"])["d_rise"]
    trip_fall = run(folder, "buffer_fall", buffer_trip(header, netlist, fall_guess, vf), ["d_fall"])["d_fall"]
    static = {**run(folder, "static_rise", sense_static(header, netlist, "rise", trip_rise, rise_guess), ["static_rise"]),
              **run(folder, "static_fall", sense_static(header, netlist, "fall", trip_fall, fall_guess), ["static_fall"])}
    v_off_rise, v_off_fall = offsets(static["static_rise"], static["static_fall"], ideal.ratio_n(), ideal.ratio_n(True),
                                     ideal.bracket(corner_temp), ideal.bracket(corner_temp, True))
    return Parameters(vf, dvf_dt, nf, corner_temp, resistors, v_off_rise, v_off_fall, V_HOLD)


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
        for path in (header, netlist, TOP, THRESHOLD):
            if not Path(path).is_file():
                raise FitError(f"{path} does not exist")

        parameters = fit(folder, header, netlist, corner_temp)
        card = parameters.model_card()
        (folder / "model.params").write_text(card + "\n")
        top = model_top(folder, card)

        # THRESHOLDS AT CODE 00000
        names = ["vth_rise_v", "vth_fall_v"]
        model = run(folder, "model_threshold", threshold_deck(header, netlist, top), names)
        transistors = run(folder, "threshold", threshold_deck(header, netlist, Path(TOP).resolve()), names)

        # TRIMMED THRESHOLDS AT 0 AND 85 C
        ladder = read_ladder("circuits/disloc_core.spice")
        code, predicted, _ = pick_code(transistors["vth_rise_v"], ladder.ratios(procedure.PTAT_SHARE), procedure.TARGET)
        requests = [(f"trimmed_{temp:g}c", code, temp, procedure.window(predicted)) for temp in (0.0, 85.0)]
        trimmed = {}
        for label, cells_top in (("model", top), ("transistors", Path(TOP).resolve())):
            setup = procedure.Setup(folder, header, netlist, cells_top, ladder)
            trimmed[label] = procedure.thresholds(setup, f"trimmed_{label}", requests)
    except (FitError, TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"disloc-model: {error}", file=sys.stderr)
        return 1

    print(card)
    print(f"vf_v = {parameters.vf:.6f}")
    print(f"dvf_dt_mv_per_k = {parameters.dvf_dt * 1e3:.5f}")
    print(f"nf = {parameters.nf:.5f}")
    print(f"ratio_n = {parameters.ratio_n():.6f}")
    print(f"v_off_rise_mv = {parameters.v_off_rise * 1e3:.3f}")
    print(f"v_off_fall_mv = {parameters.v_off_fall * 1e3:.3f}")
    print(f"vth_rise_model_v = {model['vth_rise_v']:.6f}")
    print(f"vth_rise_transistors_v = {transistors['vth_rise_v']:.6f}")
    print(f"vth_fall_model_v = {model['vth_fall_v']:.6f}")
    print(f"vth_fall_transistors_v = {transistors['vth_fall_v']:.6f}")
    print(f"hysteresis_model_v = {model['vth_rise_v'] - model['vth_fall_v']:.6f}")
    print(f"vth_error_mv = {abs(model['vth_rise_v'] - transistors['vth_rise_v']) * 1e3:.3f}")
    print(f"vth_fall_error_mv = {abs(model['vth_fall_v'] - transistors['vth_fall_v']) * 1e3:.3f}")
    print(f"trim_code = {code:d}")
    for temp in (0, 85):
        name = f"trimmed_{temp}c"
        print(f"vth_trimmed_model_{temp}c_v = {trimmed['model'][name]:.6f}")
        print(f"vth_trimmed_error_{temp}c_mv = {abs(trimmed['model'][name] - trimmed['transistors'][name]) * 1e3:.3f}")
    return 0
