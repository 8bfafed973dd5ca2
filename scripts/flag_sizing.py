import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPS = (0.0, 27.0, 85.0)
CODES = {"00000": 0, "10000": -16, "01111": 15}
STEP = 58500.0  # Ohm, one top step
SEGMENT_STEPS = (("s4", 16), ("s3", 8), ("s2", 4), ("s1", 2), ("s0", 1))
TC1, TC2 = -1.47e-3, 2.7e-6
HELD = 2.0  # V on d and d2

# SIZES, Ohm; factors are of the top segment each twin follows
SIZES = {
    "r_h": 273952.0,  # main hysteresis segment
    "r_t": 595538.0,  # fixed part of the top
    "r_a": 662120.0,  # tap to tap2
    "r_b2": 5808127.3,  # tap2 to vss, 21 long units
    "r_1": 6741980.0,  # R1 without twins
    "f": 1.20761,  # R1 twins
    "r_1b": 6266740.0,  # R1' without twins or flag segment
    "g": 1.59557,  # R1' twins
    "r_fh": 505542.0,  # flag hysteresis segment in R1'
    "r_2": 553155.1,  # R2 and R2'
}

# TARGETS, at tt and 27 C unless named
TARGETS = {
    "vth_rise": 3.000,      # V, balance of the main sense, code 00000; the buffer trips about 8 mV lower
    "hysteresis": 0.0853,   # V, balance; the buffer's regeneration adds about 16 mV
    "vth_slope": 0.0,      # mV/K, code 00000, 0 to 85 C
    "vth_slope_span": 0.0,  # mV/K, slope at 01111 minus that at 10000
    "vbo_fall": 3.304,      # V, balance; the buffer trips about 4 mV lower
    "vbo_hysteresis": 0.075,  # V, balance; the buffer adds about 22 mV
    "vbo_slope": 0.0,      # mV/K
    "vbo_tracking": 0.0,   # mV, V_BO at 01111 less 3.30/3.00 of V_th there, and the same at 10000, difference
}
UNKNOWNS = ("r_t", "r_h", "r_1", "f", "r_a", "r_fh", "r_1b", "g")

STATES = {  # (main released, flag released), and which sense decides
    "rise": (False, False, "d"),
    "fall": (True, False, "d"),
    "bo_rise": (True, False, "d2"),
    "bo_fall": (True, True, "d2"),
}


def sense_lines():
    """disloc_sense without its well diodes, which a DC balance does not see."""
    text = (ROOT / "circuits/disloc_sense.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith(("xdw", "xds")))


def factor(temp):
    dt = temp - 25.0
    return (1 + TC1 * dt + TC2 * dt * dt) / (1 + TC1 * 2 + TC2 * 4)


def copy_lines(name, sizes, code, main_released, flag_released, temp):
    """One macro at one code and state: divider, both branches and both senses."""
    k = factor(temp)
    steps = {segment: count for segment, count in SEGMENT_STEPS}
    bits = {"s4": code < 0, "s3": code & 8, "s2": code & 4, "s1": code & 2, "s0": code & 1} if code >= 0 else \
        {"s4": True, "s3": (code + 16) & 8, "s2": (code + 16) & 4, "s1": (code + 16) & 2, "s0": (code + 16) & 1}
    # A top segment is in when trim4 = 0 for s4, when its bit is set for s3..s0.
    top_in = {"s4": not bits["s4"], **{s: bool(bits[s]) for s in ("s3", "s2", "s1", "s0")}}
    top = sizes["r_t"] + (0 if main_released else sizes["r_h"]) + sum(steps[s] * STEP for s in top_in if top_in[s])
    twins_out = sum(steps[s] * STEP for s in top_in if not top_in[s])
    r1 = sizes["r_1"] + sizes["f"] * (twins_out + (sizes["r_h"] if main_released else 0))
    r1b = sizes["r_1b"] + sizes["g"] * twins_out + (0 if flag_released else sizes["r_fh"])
    p = name
    lines = [
        f"rtop{p} vdd {p}tap {top * k:.6g}",
        f"ra{p} {p}tap {p}tap2 {sizes['r_a'] * k:.6g}",
        f"rb{p} {p}tap2 0 {sizes['r_b2'] * k:.6g}",
        f"r1{p} {p}tap {p}g {r1 * k:.6g}",
        f"r1b{p} {p}tap2 {p}gb {r1b * k:.6g}",
        f"r2{p} {p}r2t {p}e3 {sizes['r_2'] * k:.6g}",
        f"r2b{p} {p}r2tb {p}e3b {sizes['r_2'] * k:.6g}",
        f"xq1{p} 0 0 {p}e1 sky130_fd_pr__pnp_05v5_W3p40L3p40",
        f"xq2{p} 0 0 {p}e2 sky130_fd_pr__pnp_05v5_W3p40L3p40",
        f"xq3{p} 0 0 {p}e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8",
        f"xq1b{p} 0 0 {p}e1b sky130_fd_pr__pnp_05v5_W3p40L3p40",
        f"xq2b{p} 0 0 {p}e2b sky130_fd_pr__pnp_05v5_W3p40L3p40",
        f"xq3b{p} 0 0 {p}e3b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8",
        f"xs{p} vdd 0 {p}g {p}e1 {p}e2 {p}r2t {p}d vdd disloc_sense",
        f"xsb{p} vdd 0 {p}gb {p}e1b {p}e2b {p}r2tb {p}d2 vdd disloc_sense",
        f"vd{p} {p}d 0 {HELD}",
        f"vd2{p} {p}d2 0 {HELD}",
    ]
    return lines


# Every resistor is ideal, with the per-device card's tc1 and tc2 about 25 C applied per
# temperature, because ngspice holds res_xhigh_po at its 27 C value. d and d2 are held near the
# buffer's trip, and a threshold is the supply at which the current into the held node turns.
def deck(sizes, corner, temp):
    lines = [f"* flag sizing at {corner} {temp:g} C",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/ngspice/sky130.lib.spice" {corner}',
             sense_lines(), "vsupply vdd 0 3", ".option reltol=1e-6", ".control", f"option temp={temp:g}",
             "dc vsupply 2.4 3.9 2m"]
    body = []
    names = []
    for label, code in CODES.items():
        for state, (main, flag, node) in STATES.items():
            name = f"c{label}{state.replace('_', '')}"
            body += copy_lines(name, sizes, code, main, flag, temp)
            source = f"vd{name}" if node == "d" else f"vd2{name}"
            # Below threshold MN3 wins and the source feeds the node; the sign turns at the balance.
            lines.append(f"meas dc m_{name} when i({source})=0")
            lines.append(f"print m_{name}")
            names.append((label, state, f"m_{name}"))
    lines = lines[:4] + body + lines[4:]
    return "\n".join(lines + [".endc", ".end", ""]), names


def simulate(sizes, corner):
    results = {}
    with tempfile.TemporaryDirectory() as folder:
        def one(temp):
            text, names = deck(sizes, corner, temp)
            path = Path(folder) / f"t{temp:g}.sp"
            path.write_text(text)
            (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
            found = dict(re.findall(r"^(m_\S+)\s*=\s*(\S+)", done.stdout, re.M))
            out = {}
            for label, state, key in names:
                # A balance outside the sweep reads as nan, which the solver refuses.
                out[label, state] = float(found.get(key, "nan"))
            return temp, out
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            for temp, out in pool.map(one, TEMPS):
                for key, value in out.items():
                    results[(temp, *key)] = value
    return results


def figures(results):
    r = lambda temp, code, state: results[temp, code, state]
    slope = lambda code, state: 1000 * (r(85.0, code, state) - r(0.0, code, state)) / 85
    vth = r(27.0, "00000", "rise")
    tracking = [1000 * (r(27.0, c, "bo_fall") - r(27.0, "00000", "bo_fall") / vth * r(27.0, c, "rise")) for c in ("01111", "10000")]
    return {
        "vth_rise": vth,
        "hysteresis": vth - r(27.0, "00000", "fall"),
        "vth_slope": slope("00000", "rise"),
        "vth_slope_span": slope("01111", "rise") - slope("10000", "rise"),
        "vbo_fall": r(27.0, "00000", "bo_fall"),
        "vbo_hysteresis": r(27.0, "00000", "bo_rise") - r(27.0, "00000", "bo_fall"),
        "vbo_slope": slope("00000", "bo_fall"),
        "vbo_tracking": tracking[0] - tracking[1],
    }


def report(sizes, results):
    for key, value in sizes.items():
        print(f"size {key} = {value:.6g}")
    for (temp, code, state), value in sorted(results.items()):
        print(f"{state:8s} {code} {temp:4g} C  {value:.5f} V")
    for key, value in figures(results).items():
        print(f"figure {key} = {value:.5f}")


def linear_solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise SystemExit("the targets do not depend on the unknowns independently")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def solve(sizes, corner, rounds=4):
    sizes = dict(sizes)
    scale = {"r_t": 20e3, "r_h": 20e3, "r_1": 200e3, "f": 0.05, "r_a": 50e3, "r_fh": 50e3, "r_1b": 200e3, "g": 0.05}
    names = list(TARGETS)
    for round_ in range(rounds):
        base = figures(simulate(sizes, corner))
        error = [base[n] - TARGETS[n] for n in names]
        if any(math.isnan(e) for e in error):
            raise SystemExit(f"a balance lies outside the sweep: {base}")
        print(f"round {round_}: " + " ".join(f"{n}={base[n]:.4f}" for n in names), flush=True)
        if all(abs(e) < tol for e, tol in zip(error, (3e-4, 3e-4, 0.005, 0.005, 5e-4, 5e-4, 0.01, 0.5))):
            break
        columns = []
        def moved(unknown):
            trial = dict(sizes)
            trial[unknown] += scale[unknown]
            return figures(simulate(trial, corner))
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            outs = list(pool.map(moved, UNKNOWNS))
        for unknown, out in zip(UNKNOWNS, outs):
            columns.append([(out[n] - base[n]) / scale[unknown] for n in names])
        jacobian = [[column[row] for column in columns] for row in range(len(names))]
        for unknown, change in zip(UNKNOWNS, linear_solve(jacobian, [-e for e in error])):
            sizes[unknown] += change
    return sizes


def main():
    parser = argparse.ArgumentParser(description="Thresholds, slopes and tracking of both senses at the sizes below; "
                                     "with --solve, the sizes that meet the targets (Newton steps on finite differences).")
    parser.add_argument("--solve", action="store_true")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    sizes = solve(SIZES, args.corner) if args.solve else SIZES
    report(sizes, simulate(sizes, args.corner))


if __name__ == "__main__":
    main()
