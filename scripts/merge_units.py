import re
import sys
from collections import defaultdict
from pathlib import Path

# Magic writes the fixed-width name, the schematic the scalable one with w=1.41.
RESISTORS = {"sky130_fd_pr__res_xhigh_po_1p41": "", "sky130_fd_pr__res_xhigh_po": "w=1.41 "}
BODY_OHMS_PER_UM = 2000.0 / (1.41 - 0.056)
HEAD_OHMS = 188.2 / (1.41 - 0.056 + 1.41)
LENGTH_OFFSET = 0.0592  # um, drawn minus effective length


class MergeError(Exception):
    pass


def merged_length(lengths):
    """Drawn length of one instance with the resistance of the given units in series."""
    links = len(lengths) - 1
    return sum(lengths) - links * LENGTH_OFFSET + links * 2 * HEAD_OHMS / BODY_OHMS_PER_UM


def merge(lines, cell, ports):
    resistors, others, capacitors = [], [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) > 4 and words[4] in RESISTORS:
            length = re.fullmatch(r"l=([0-9.eE+-]+)", words[-1])
            if not length or words[5:-1] != RESISTORS[words[4]].split():
                raise MergeError(f"{cell}: cannot read the resistor '{line}'")
            resistors.append([words[0], words[1], words[2], words[3], float(length.group(1)), words[4]])
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise MergeError(f"{cell}: cannot read the capacitor '{line}'")
            capacitors.append(words)
        else:
            others.append(words)

    # INNER NODES
    # A node met by exactly two units and by nothing but capacitors is a link inside a chain.
    touches = defaultdict(int)
    for name, first, second, substrate, *_ in resistors:
        touches[first] += 1
        touches[second] += 1
    for words in others:
        for node in words[1:]:
            touches[node] += 2
    inner = {node for node, count in touches.items() if count == 2 and node not in ports
             and sum(node in unit[1:3] for unit in resistors) == 2}

    # CHAINS
    by_node = defaultdict(list)
    for unit in resistors:
        by_node[unit[1]].append(unit)
        by_node[unit[2]].append(unit)
    used, chains = set(), []
    for unit in resistors:
        if unit[0] in used or (unit[1] in inner and unit[2] in inner):
            continue
        start = unit[2] if unit[1] in inner else unit[1]
        chain, node, current = [], start, unit
        while True:
            chain.append(current)
            used.add(current[0])
            node = current[2] if current[1] == node else current[1]
            if node not in inner:
                break
            current = next(other for other in by_node[node] if other is not current)
        chains.append((start, node, chain))
    if len(used) != len(resistors):
        raise MergeError(f"{cell}: {len(resistors) - len(used)} units form a loop of inner nodes")

    # CAPACITORS OF INNER NODES
    # Each goes to the nearer end of its chain.
    home = {}
    for start, end, chain in chains:
        node = start
        for index, unit in enumerate(chain[:-1]):
            node = unit[2] if unit[1] == node else unit[1]
            home[node] = start if index < (len(chain) - 1) / 2 else end
    moved = []
    for name, first, second, value in capacitors:
        first, second = home.get(first, first), home.get(second, second)
        if first != second:
            moved.append(f"{name} {first} {second} {value}")

    out = [" ".join(words) for words in others]
    for index, (start, end, chain) in enumerate(chains):
        kinds = {(unit[3], unit[5]) for unit in chain}
        if len(kinds) != 1:
            raise MergeError(f"{cell}: the chain from {start} to {end} mixes substrate nets or resistor names")
        substrate, model = kinds.pop()
        length = merged_length([unit[4] for unit in chain])
        out.append(f"Xmerged{index} {start} {end} {substrate} {model} {RESISTORS[model]}l={length:.4f}")
    return out + moved


def main(source, target, cell="disloc_core"):
    text = Path(source).read_text()
    match = re.search(rf"^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MergeError(f"{source} holds no subcircuit {cell}")
    ports = set(match.group(1).split())
    body = [line.strip() for line in match.group(2).splitlines()]
    joined = []
    for line in body:
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        elif line:
            joined.append(line)
    merged = merge(joined, cell, ports)
    Path(target).write_text("\n".join([f"* {cell}: {source} with every chain of res_xhigh_po units merged, "
                                       "written by scripts/merge_units.py",
                                       f".subckt {cell} {match.group(1)}", *merged, f".ends {cell}", ""]))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_units.py SOURCE TARGET")
    try:
        main(*sys.argv[1:])
    except (MergeError, OSError) as error:
        sys.exit(f"merge_units: {error}")
