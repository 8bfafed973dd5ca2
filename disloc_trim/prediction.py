import dataclasses
import math

from .errors import TrimError

NEWTON_STEPS = 60
SETTLE_STEPS = 60
SETTLED = 1e-12  # V of supply between two passes


@dataclasses.dataclass(frozen=True)
class Diode:
    """Composite diode of a sense at its crossing: current in A, voltage in V and slope in V per
    e-fold of current."""

    current: float
    voltage: float
    slope: float

    def at(self, current):
        return self.voltage + self.slope * math.log(current / self.current)


@dataclasses.dataclass(frozen=True)
class Sense:
    """A sense deciding at its balance, where the current in its branch is the diode's crossing
    current at the centre supply and changes by pull (1/V) of it for every volt of supply."""

    diode: Diode
    pull: float = 0.0
    centre: float = 3.0  # V

    def balance(self, supply):
        return self.diode.current * (1 + self.pull * (supply - self.centre))


@dataclasses.dataclass(frozen=True)
class Threshold:
    supply: float  # V
    current: float  # A, the deciding branch's
    load: float  # A, the other branch's


class Divider:
    """The two-tap divider vdd-R_top-tap-R_a-tap2-R_b2-vss with currents drawn at both taps."""

    def __init__(self, top, upper, lower):
        self.top, self.upper, self.lower = top, upper, lower
        total = top + upper + lower
        self.total = total
        self.own_tap = top * (upper + lower) / total  # R_th
        self.own_tap2 = lower * (top + upper) / total  # R_th2
        self.mutual = top * lower / total

    def tap(self, vdd, drawn, drawn2):
        return vdd * (self.upper + self.lower) / self.total - drawn * self.own_tap - drawn2 * self.mutual

    def tap2(self, vdd, drawn, drawn2):
        return vdd * self.lower / self.total - drawn * self.mutual - drawn2 * self.own_tap2


def branch_current(open_volts, ohms, diode):
    """Current of a branch of ohms into a composite diode, fed from open_volts."""
    if open_volts <= 0 or ohms <= 0:
        raise TrimError(f"a supply branch of {ohms:.6g} Ohm fed from {open_volts:.6g} V has no operating point")

    # Newton on the logarithm of the current, from above the root: the function is convex and
    # rising there, so every step lands above the root again.
    log_current = math.log(2 * max(open_volts / ohms, diode.current))
    for _ in range(NEWTON_STEPS):
        current = math.exp(log_current)
        excess = current * ohms + diode.at(current) - open_volts
        step = excess / (current * ohms + diode.slope)
        log_current -= step
        if abs(step) < 1e-13:
            return math.exp(log_current)
    raise TrimError(f"no branch current found for {ohms:.6g} Ohm from {open_volts:.6g} V")


def rising(ladder, code, sense):
    """Rising threshold of vok: in lockout, with the flag asserted, the main sense at its balance
    and the flag branch drawing what its own diode lets through."""
    diode = sense.diode
    divider = Divider(ladder.top(code), ladder.upper_bottom(), ladder.lower_bottom())
    main, flag = ladder.r1(code), ladder.r1_flag(code, flagged=True)
    scale = divider.total / (divider.upper + divider.lower)

    supply, load = sense.centre, diode.current
    for _ in range(SETTLE_STEPS):
        last, current = supply, sense.balance(supply)
        supply = (diode.at(current) + current * (main + divider.own_tap) + load * divider.mutual) * scale
        load = branch_current(divider.tap2(supply, current, 0.0), flag + divider.own_tap2, diode)
        if abs(supply - last) < SETTLED:
            return Threshold(supply, current, load)
    raise TrimError(f"the rising threshold of code {code} did not settle")


def falling(ladder, code, sense):
    """V_BO: vok high, the flag released, the flag sense at its balance and the main branch
    drawing what its own diode lets through."""
    diode = sense.diode
    divider = Divider(ladder.top(code, released=True), ladder.upper_bottom(), ladder.lower_bottom())
    main, flag = ladder.r1(code, released=True), ladder.r1_flag(code, flagged=False)
    scale = divider.total / divider.lower

    supply, load = sense.centre, diode.current
    for _ in range(SETTLE_STEPS):
        last, current = supply, sense.balance(supply)
        supply = (diode.at(current) + current * (flag + divider.own_tap2) + load * divider.mutual) * scale
        load = branch_current(divider.tap(supply, 0.0, current), main + divider.own_tap, diode)
        if abs(supply - last) < SETTLED:
            return Threshold(supply, current, load)
    raise TrimError(f"V_BO of code {code} did not settle")
