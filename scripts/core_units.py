import sys
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_xhigh_po"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
WIDTH = 1.41  # um

# UNIT LENGTHS, um
# One instance a trim segment, since series units of 20 to 30 um left floating nodes on which
# ngspice found false states of the kit's voltage coefficient (doc/failures.md).
UNITS = {
    "long": 187.21,  # half of R2
    "eight": 316.80,  # eight trim steps
    "four": 158.39,
    "two": 79.18,
    "step": 39.57,  # one trim step, 58.5 kOhm
    "top": 28.66,  # 42.4 kOhm
    "tap2": 73.74,  # 109.0 kOhm
    "branch": 70.46,  # 104.1 kOhm
    "flag_hysteresis": 171.09,  # 252.8 kOhm
    "twin_hysteresis": 226.08,  # twins of the top segments in R1, 1.2076 of their segment
    "twin_four": 191.27,
    "twin_two": 95.62,
    "twin_step": 47.79,
    "flag_branch": 123.20,  # 182.0 kOhm
    "flag_twin_four": 252.73,  # twins of the top segments in R1', 1.5956 of their segment
    "flag_twin_two": 126.35,
    "flag_twin_step": 63.16,
}

# SEGMENTS
# name, upper node, lower node, units in series from the upper end, comment
# Sizes from scripts/flag_sizing.py --solve, with both senses in place.
SEGMENTS = (
    ("rh", "vdd", "n1", [("long", 1)], "hysteresis, shorted once released"),
    ("s4", "n1", "n2", [("eight", 2)], "16 steps, in while trim4 = 0"),
    ("s3", "n2", "n3", [("eight", 1)], "8 steps"),
    ("s2", "n3", "n4", [("four", 1)], "4 steps"),
    ("s1", "n4", "n5", [("two", 1)], "2 steps"),
    ("s0", "n5", "n6", [("step", 1)], "1 step"),
    ("rt", "n6", "tap", [("long", 2), ("top", 1)], "centres the rising threshold at tt"),
    ("ra", "tap", "tap2", [("long", 2), ("tap2", 1)], "sets V_BO"),
    ("rb", "tap2", "vss", [("long", 21)], "R_b2"),
    ("th", "tap", "m1", [("twin_hysteresis", 1)], "twin of rh, in once released"),
    ("t4", "m1", "m2", [("twin_four", 4)], "twin of s4"),
    ("t3", "m2", "m3", [("twin_four", 2)], "twin of s3"),
    ("t2", "m3", "m4", [("twin_four", 1)], "twin of s2"),
    ("t1", "m4", "m5", [("twin_two", 1)], "twin of s1"),
    ("t0", "m5", "m6", [("twin_step", 1)], "twin of s0"),
    ("r1", "m6", "g", [("long", 24), ("branch", 1)], "nulls the threshold's slope with tc1 = -1.47e-3/K and the flag's load"),
    ("r2", "r2t", "e3", [("long", 2)], "553k, crossing current near 99 nA at 27 C"),
    ("fh", "tap2", "k1", [("flag_hysteresis", 2)], "flag hysteresis, shorted once the flag is released"),
    ("u4", "k1", "k2", [("flag_twin_four", 4)], "twin of s4"),
    ("u3", "k2", "k3", [("flag_twin_four", 2)], "twin of s3"),
    ("u2", "k3", "k4", [("flag_twin_four", 1)], "twin of s2"),
    ("u1", "k4", "k5", [("flag_twin_two", 1)], "twin of s1"),
    ("u0", "k5", "k6", [("flag_twin_step", 1)], "twin of s0"),
    ("r1b", "k6", "gb", [("long", 22), ("flag_branch", 1)], "nulls V_BO's slope with the main sense's load"),
    ("r2b", "r2tb", "e3b", [("long", 2)], "R2'"),
)

# DUMMIES, as drawn at the ends of each row of units
RESISTOR_DUMMIES = {"long": 5, "eight": 2, "branch": 2, "flag_twin_step": 2}
PNP_DUMMIES = 22

PORTS = "vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6"


def resistor_lines():
    lines = []
    for name, upper, lower, units, comment in SEGMENTS:
        lengths = [UNITS[unit] for unit, count in units for _ in range(count)]
        lines.append(f"* {name}: {comment}")
        for index, length in enumerate(lengths, 1):
            start = upper if index == 1 else f"{name}_{index - 1}"
            end = lower if index == len(lengths) else f"{name}_{index}"
            lines.append(f"x{name}_{index} {start} {end} vss {RESISTOR} w={WIDTH} l={length}")
        lines.append("")
    return lines


def dummy_lines():
    lines = []
    for unit, count in RESISTOR_DUMMIES.items():
        lines += [f"xd{unit}_{index} vss vss vss {RESISTOR} w={WIDTH} l={UNITS[unit]}" for index in range(1, count + 1)]
    lines += [f"xqd_{index} vss vss vss {PNP}" for index in range(1, PNP_DUMMIES + 1)]
    return lines


def netlist():
    lines = [
        f".subckt disloc_core {PORTS}",
        "",
        "* Written by scripts/core_units.py from its unit table. Every resistor is res_xhigh_po at",
        "* w=1.41 (2 kOhm/sq), built from the units that layout/disloc_core.tcl draws, so only ratios",
        "* set the threshold and LVS compares unit for unit.",
        "",
        "* DIVIDER AND SUPPLY BRANCHES",
    ]
    lines += resistor_lines()
    lines += [
        "* PNP UNITS",
        "* W3p40L3p40 throughout because it matches to 0.22 % in saturation current.",
        f"xq1 vss vss e1 {PNP}",
        f"xq2 vss vss e2 {PNP}",
    ]
    lines += [f"xq3_{index} vss vss e3 {PNP}" for index in range(1, 9)]
    lines += [f"xq1b vss vss e1b {PNP}", f"xq2b vss vss e2b {PNP}"]
    lines += [f"xq3b_{index} vss vss e3b {PNP}" for index in range(1, 9)]
    lines += ["", "* DUMMIES"]
    lines += dummy_lines()
    lines += ["", ".ends disloc_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "circuits/disloc_core.spice")
    target.write_text(netlist())
