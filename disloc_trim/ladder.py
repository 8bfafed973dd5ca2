import dataclasses
import re
from pathlib import Path

from .codes import bits
from .errors import TrimError

CELL = "disloc_core"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIN_WIDTH = 0.69  # um, the narrowest width the model's plain equations cover

# Series segments between ports, each with the state that puts it in its branch: None for always,
# "lockout" or "released" for the pair switched by vok, "flagged" for the one in while bod is
# asserted, or (trim bit, level) for the trim pairs.
TOP = (
    ("vdd", "n1", "lockout"),
    ("n1", "n2", (4, 0)),
    ("n2", "n3", (3, 1)),
    ("n3", "n4", (2, 1)),
    ("n4", "n5", (1, 1)),
    ("n5", "n6", (0, 1)),
    ("n6", "tap", None),
)
BOTTOM = (
    ("tap", "tap2", None),  # R_a
    ("tap2", "vss", None),  # R_b2
)
SUPPLY_BRANCH = (  # R1 and the twins, each switched the other way from its top segment
    ("tap", "m1", "released"),
    ("m1", "m2", (4, 1)),
    ("m2", "m3", (3, 0)),
    ("m3", "m4", (2, 0)),
    ("m4", "m5", (1, 0)),
    ("m5", "m6", (0, 0)),
    ("m6", "g", None),
)
FLAG_BRANCH = (  # R1' and its own twins
    ("tap2", "k1", "flagged"),
    ("k1", "k2", (4, 1)),
    ("k2", "k3", (3, 0)),
    ("k3", "k4", (2, 0)),
    ("k4", "k5", (1, 0)),
    ("k5", "k6", (0, 0)),
    ("k6", "gb", None),
)
SEGMENTS = TOP + BOTTOM + SUPPLY_BRANCH + FLAG_BRANCH

PLAIN_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def resistance(width, length, copies=1):
    """Ohms of one res_xhigh_po instance at nominal process, width and length in um."""
    if width < MIN_WIDTH:
        raise TrimError(f"res_xhigh_po width {width:g} um is below {MIN_WIDTH} um, where the model adds current crowding")
    effective_width = width - 0.056
    effective_length = length - 0.0592
    if effective_length <= 0:
        raise TrimError(f"res_xhigh_po length {length:g} um is too short")
    head = 188.2 / (effective_width + 1.41)
    body = 2000.0 * effective_length / effective_width
    return (2 * head + body) / copies


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    where: str


def _switched_in(state, code, released, flagged):
    if state is None:
        return True
    if state == "flagged":
        return flagged
    if state in ("lockout", "released"):
        return released == (state == "released")
    bit, level = state
    return bits(code)[4 - bit] == level


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Series resistance of each segment of the divider and both supply branches, keyed by its pair
    of port nodes. The rising threshold is measured in lockout with the flag asserted, V_BO with
    vok high and the flag released."""

    segments: dict

    def _sum(self, chain, code, released=False, flagged=True):
        return sum(self.segments[upper, lower] for upper, lower, state in chain if _switched_in(state, code, released, flagged))

    def top(self, code, released=False):
        return self._sum(TOP, code, released)

    def upper_bottom(self):
        """R_a, from tap to tap2."""
        return self.segments["tap", "tap2"]

    def lower_bottom(self):
        """R_b2, from tap2 to vss."""
        return self.segments["tap2", "vss"]

    def bottom(self):
        return self.upper_bottom() + self.lower_bottom()

    def ratio_n(self, code, released=False):
        return (self.top(code, released) + self.bottom()) / self.bottom()

    def thevenin(self, code, released=False):
        top, bottom = self.top(code, released), self.bottom()
        return top * bottom / (top + bottom)

    def r1(self, code, released=False):
        """R1 with the twins that are in."""
        return self._sum(SUPPLY_BRANCH, code, released)

    def r1_flag(self, code, flagged=True):
        """R1' with its twins, and fh while the flag is asserted."""
        return self._sum(FLAG_BRANCH, code, flagged=flagged)

    def supply_branch(self, code, released=False):
        """R1 + R_th: R1 with the twins that are in, and the divider's Thevenin resistance at tap."""
        return self.r1(code, released) + self.thevenin(code, released)


def _logical_lines(text):
    """(line number, text) with continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise TrimError(f"line {number}: a continuation line with nothing to continue")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return [(number, re.sub(r"\s*=\s*", "=", line).lower()) for number, line in joined]


def _value(text, name, where):
    if not PLAIN_NUMBER.fullmatch(text):
        raise TrimError(f"{where}: {name}={text} is not a plain number (um, with the kit's scale)")
    return float(text)


def read_devices(path, cell=CELL):
    """Ports and devices of one subcircuit of a SPICE file, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"netlist {path} does not exist")

    ports, devices, depth, inside = None, [], 0, False
    for number, line in _logical_lines(path.read_text(errors="replace")):
        words = line.split()
        where = f"{path}:{number}"
        if words[0] == ".subckt":
            if len(words) < 2:
                raise TrimError(f"{where}: .subckt without a name")
            if depth == 0 and words[1] == cell:
                if ports is not None:
                    raise TrimError(f"{where}: {cell} is defined twice")
                ports, inside = tuple(word for word in words[2:] if "=" not in word), True
            depth += 1
            continue
        if words[0] == ".ends":
            depth -= 1
            if depth < 0:
                raise TrimError(f"{where}: .ends without .subckt")
            inside = inside and depth > 0
            continue
        if not inside or depth != 1 or words[0].startswith("."):
            continue

        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional, parameters = words[:named], dict(word.split("=", 1) for word in words[named:] if "=" in word)
        if len(positional) < 3 or len(parameters) != len(words) - named or any(not key or not value for key, value in parameters.items()):
            raise TrimError(f"{where}: cannot read the device line '{line}'")
        devices.append(Device(positional[0], tuple(positional[1:-1]), positional[-1], parameters, where))

    if depth != 0:
        raise TrimError(f"{path}: a .subckt is not closed by .ends")
    if ports is None:
        raise TrimError(f"{path} holds no subcircuit {cell}")
    return ports, devices


def _resistor_ohms(device):
    if len(device.nodes) != 3:
        raise TrimError(f"{device.where}: {device.name} needs three nodes (two ends and the substrate), not {len(device.nodes)}")
    for name in ("w", "l"):
        if name not in device.parameters:
            raise TrimError(f"{device.where}: {device.name} has no {name}=")
    width = _value(device.parameters["w"], "w", device.where)
    length = _value(device.parameters["l"], "l", device.where)

    # ngspice divides the resistance by m only. The kit's mult scales the mismatch and nothing else.
    copies = _value(device.parameters.get("m", "1"), "m", device.where)
    if "mult" in device.parameters and _value(device.parameters["mult"], "mult", device.where) != copies:
        raise TrimError(f"{device.where}: {device.name} has mult={device.parameters['mult']} but m={device.parameters.get('m', '1')}; "
                        "ngspice takes the parallel count from m and the kit's model scales only the mismatch by mult, so write both alike")
    if copies < 1 or copies != int(copies):
        raise TrimError(f"{device.where}: {device.name} has m={device.parameters['m']}, not a whole count of copies")
    try:
        return resistance(width, length, int(copies))
    except TrimError as error:
        raise TrimError(f"{device.where}: {device.name}: {error}") from None


def _chain(start, end, ports, edges, terminals):
    """Walk every resistor branch from start. Returns (ohms of the branches that reach end, junctions met)."""
    reached, junctions = [], []
    for first in edges.get(start, []):
        ohms, came, node, device = 0.0, start, None, first
        while True:
            ohms += device[2]
            node = device[1] if device[0] == came else device[0]
            if node in ports:
                break
            nexts = [edge for edge in edges.get(node, []) if edge is not device]
            if terminals[node] != 2 or len(nexts) != 1:
                junctions.append((node, terminals[node]))
                node = None
                break
            came, device = node, nexts[0]
        if node == end:
            reached.append(ohms)
    return reached, junctions


def read_ladder(path):
    """The divider and both supply branches of disloc_core, each segment summed over its series devices."""
    ports, devices = read_devices(path)
    wanted = {node for segment in SEGMENTS for node in segment[:2]}
    if missing := sorted(wanted - set(ports)):
        hint = ""
        if "lo" in ports and "tap2" in missing:
            hint = "; it still has the port lo of the single-tap divider, where tap2 and the flag branch are expected"
        raise TrimError(f"{path}: {CELL} has no port {', '.join(missing)}{hint}")

    edges, terminals = {}, {}
    for device in devices:
        for node in device.nodes:
            terminals[node] = terminals.get(node, 0) + 1
        if device.model == RESISTOR:
            ohms = _resistor_ohms(device)
            upper, lower = device.nodes[:2]
            edge = (upper, lower, ohms)
            edges.setdefault(upper, []).append(edge)
            edges.setdefault(lower, []).append(edge)

    segments = {}
    for upper, lower, _ in SEGMENTS:
        reached, junctions = _chain(upper, lower, set(ports), edges, terminals)
        if len(reached) > 1:
            raise TrimError(f"{path}: {len(reached)} parallel branches join {upper} and {lower}, where a simple series chain is expected")
        if not reached:
            if junctions:
                node, count = junctions[0]
                where = f"ends open at node {node}" if count == 1 else f"through node {node} meets {count} device terminals"
                raise TrimError(f"{path}: no simple series chain of {RESISTOR} from {upper} to {lower}; the branch {where}")
            raise TrimError(f"{path}: the segment from {upper} to {lower} is missing from {CELL}")
        segments[upper, lower] = reached[0]
    return Ladder(segments)
