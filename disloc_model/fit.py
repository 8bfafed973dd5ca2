import dataclasses
import math
import re

from disloc_trim.codes import UNTRIMMED, bits

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
FLOOR = 0.01  # of the crossing current, where the log of V_F stops following a branch current
POSITIVE_AMPS = 1e-9  # A, rounding of a branch current at zero
SWEEPS = 3  # passes over the two branches when both currents are solved

# Series segments of disloc_core, in the model's parameter names
TOP_SEGMENTS = ("r_h", "r_s4", "r_s3", "r_s2", "r_s1", "r_s0", "r_t")
TWIN_SEGMENTS = ("r_th", "r_t4", "r_t3", "r_t2", "r_t1", "r_t0", "r_1")
FLAG_SEGMENTS = ("r_fh", "r_u4", "r_u3", "r_u2", "r_u1", "r_u0", "r_1b")
LOWER_SEGMENTS = ("r_a", "r_b")
PTAT_RESISTORS = ("r_2", "r_2b")
RESISTORS = (*TOP_SEGMENTS, *LOWER_SEGMENTS, *TWIN_SEGMENTS, *FLAG_SEGMENTS, *PTAT_RESISTORS)

# Decisions and the states the segments are in at each, as (main released, flag released)
EDGES = {
    "rise": (0.0, 0.0),  # vok rising, in lockout with the flag asserted
    "fall": (1.0, 0.0),  # vok falling, released with the flag asserted
    "bo_fall": (1.0, 1.0),  # bod rising on a falling supply, both released
    "bo_rise": (1.0, 0.0),  # bod falling on a rising supply, vok released
}
OFFSETS = {"rise": "v_off_rise", "fall": "v_off_fall", "bo_fall": "v_off_bo_fall", "bo_rise": "v_off_bo_rise"}
SUPPLY_TERMS = ("iq_main", "iq_main_lock", "iq_flag", "iq_flag_lock", "g_iq", "iq_stage", "iq_stage_b")
SUPPLY_SHAPE = ("iq_lead", "iq_spread", "iq_lead_b", "iq_spread_b")  # V, where each path's first stage starts to conduct
LEADS = tuple(0.01 * step for step in range(1, 13))  # V
SPREADS = (0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.06)  # V


class FitError(Exception):
    pass


def figures(text, names):
    """The named `name = value` lines of ngspice's output, each once and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise FitError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise FitError(f"{name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise FitError(f"{name} = {value} is not finite")
    if missing := [name for name in names if name not in found]:
        raise FitError(f"ngspice printed no {', '.join(missing)}")
    return found


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def emission(crossing_current, r2, celsius):
    """n_F from I_c R2 = n_F V_T ln 8."""
    if crossing_current <= 0 or r2 <= 0:
        raise FitError(f"crossing current {crossing_current} A and R2 {r2} Ohm must both be positive")
    return crossing_current * r2 / (thermal_voltage(celsius) * math.log(8))


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError(f"a slope needs two or more pairs, not {len(xs)} and {len(ys)} values")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("a slope needs two different abscissae")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def least_squares(rows, targets):
    """Coefficients that minimise the squared error of rows @ coefficients against targets."""
    size = len(rows[0])
    if len(rows) < size:
        raise FitError(f"{size} coefficients need {size} or more points, not {len(rows)}")
    scale = [max(abs(row[column]) for row in rows) or 1.0 for column in range(size)]
    scaled = [[value / scale[column] for column, value in enumerate(row)] for row in rows]
    matrix = [[sum(row[i] * row[j] for row in scaled) for j in range(size)] + [sum(row[i] * target for row, target in zip(scaled, targets))]
              for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(value) for value in matrix[column][:size])):
            raise FitError("the fit's basis functions are not independent over the points")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - factor * lead for value, lead in zip(matrix[row], matrix[column])]
    return [matrix[index][size] / matrix[index][index] / scale[index] for index in range(size)]


def positive(value, scale):
    """max(value, 0), rounded over about scale."""
    return max(value, 0.0) + scale * math.log1p(math.exp(-abs(value) / scale))


def diode_branch(drive, resistance, crossing, log_slope):
    """Current of a branch into a composite diode, V_F + log_slope ln(I/I_c), from drive = source less V_F at the crossing."""
    current = drive / resistance
    for _ in range(3):
        magnitude = math.sqrt(current * current + (FLOOR * crossing) ** 2)
        current = (drive - log_slope * math.log(magnitude / crossing)) / resistance
    return current


@dataclasses.dataclass(frozen=True)
class Network:
    """The divider with both supply branches at one code and state."""

    top: float
    r_a: float
    r_b: float
    branch: float  # R1 with its twins that are in
    flag_branch: float  # R1' with its twins and fh

    @property
    def total(self):
        return self.top + self.r_a + self.r_b

    @property
    def bottom(self):
        return self.r_a + self.r_b

    @property
    def thevenin(self):
        return self.top * self.bottom / self.total

    @property
    def thevenin_flag(self):
        return (self.top + self.r_a) * self.r_b / self.total

    @property
    def mutual(self):
        return self.top * self.r_b / self.total


@dataclasses.dataclass(frozen=True)
class Parameters:
    vf: float  # V at tnom
    dvf_dt: float  # V/K
    nf: float
    mf: float  # log slope of V_F over V_T
    tnom: float  # C
    resistors: dict  # Ohm, by parameter name
    offsets: dict  # V at vdd, by parameter name
    v_hold: float
    others: dict = dataclasses.field(default_factory=dict)  # further card entries: time constants, pins, supply current

    def network(self, code=UNTRIMMED, released=0.0, flag_released=0.0):
        r = self.resistors
        b4, b3, b2, b1, b0 = bits(code)
        flag_in = 1 - released * flag_released
        top = (r["r_h"] * (1 - released) + r["r_s4"] * (1 - b4) + r["r_s3"] * b3 + r["r_s2"] * b2 + r["r_s1"] * b1
               + r["r_s0"] * b0 + r["r_t"])
        branch = (r["r_1"] + r["r_th"] * released + r["r_t4"] * b4 + r["r_t3"] * (1 - b3) + r["r_t2"] * (1 - b2)
                  + r["r_t1"] * (1 - b1) + r["r_t0"] * (1 - b0))
        flag_branch = (r["r_1b"] + r["r_fh"] * flag_in + r["r_u4"] * b4 + r["r_u3"] * (1 - b3) + r["r_u2"] * (1 - b2)
                       + r["r_u1"] * (1 - b1) + r["r_u0"] * (1 - b0))
        return Network(top, r["r_a"], r["r_b"], branch, flag_branch)

    def vf_at(self, celsius):
        return self.vf + self.dvf_dt * (celsius - self.tnom)

    def log_slope(self, celsius):
        return self.mf * thermal_voltage(celsius)

    def crossing(self, celsius, flag=False):
        """I_c from I_c R2 = n_F V_T ln 8."""
        return self.nf * thermal_voltage(celsius) * math.log(8) / self.resistors["r_2b" if flag else "r_2"]

    # LEVELS AT A SUPPLY

    def main_level(self, supply, celsius, code=UNTRIMMED, released=0.0, flag_released=0.0):
        """N [V_F + I_c (R1 + R_th)] + I1' R_top R_b2/R_bot, I1' the flag branch's current at this supply."""
        net = self.network(code, released, flag_released)
        vf, crossing, crossing_flag = self.vf_at(celsius), self.crossing(celsius), self.crossing(celsius, True)
        load = diode_branch(supply * net.r_b / net.total - net.mutual * crossing - vf, net.flag_branch + net.thevenin_flag,
                            crossing_flag, self.log_slope(celsius))
        return net.total / net.bottom * (vf + crossing * (net.branch + net.thevenin)) + load * net.top * net.r_b / net.bottom

    def flag_level(self, supply, celsius, code=UNTRIMMED, released=1.0, flag_released=1.0):
        """N2 [V_F + I_c' (R1' + R_th2)] + I1 R_top, I1 the main branch's current at this supply."""
        net = self.network(code, released, flag_released)
        vf, crossing, crossing_flag = self.vf_at(celsius), self.crossing(celsius), self.crossing(celsius, True)
        load = diode_branch(supply * net.bottom / net.total - net.mutual * crossing_flag - vf, net.branch + net.thevenin,
                            crossing, self.log_slope(celsius))
        return net.total / net.r_b * (vf + crossing_flag * (net.flag_branch + net.thevenin_flag)) + load * net.top

    def level(self, edge, supply, celsius, code=UNTRIMMED):
        released, flag_released = EDGES[edge]
        function = self.flag_level if edge.startswith("bo_") else self.main_level
        return function(supply, celsius, code, released, flag_released)

    def threshold(self, edge, celsius, code=UNTRIMMED, with_offset=True):
        """Supply at which the level, with its offset, equals the supply."""
        offset = self.offsets.get(OFFSETS[edge], 0.0) if with_offset else 0.0
        supply = 3.0
        for _ in range(60):
            supply, before = self.level(edge, supply, celsius, code) + offset, supply
            if abs(supply - before) < 1e-9:
                return supply
        raise FitError(f"the model's {edge} threshold does not settle at code {code}")

    # SUPPLY CURRENT

    def branch_currents(self, supply, celsius, code=UNTRIMMED, released=0.0, flag_released=0.0):
        """I1 and I1' at a supply, both branches solved together."""
        net = self.network(code, released, flag_released)
        vf, log_slope = self.vf_at(celsius), self.log_slope(celsius)
        crossing, crossing_flag = self.crossing(celsius), self.crossing(celsius, True)
        main, flag = 0.0, 0.0
        for _ in range(SWEEPS):
            main = positive(diode_branch(supply * net.bottom / net.total - net.mutual * flag - vf, net.branch + net.thevenin,
                                         crossing, log_slope), POSITIVE_AMPS)
            flag = positive(diode_branch(supply * net.r_b / net.total - net.mutual * main - vf, net.flag_branch + net.thevenin_flag,
                                         crossing_flag, log_slope), POSITIVE_AMPS)
        return main, flag

    def approach(self, supply, celsius, code, released, flag_released, shape):
        """How far each path in lockout has come towards its release, 0 to 1: the buffer's first stage conducts."""
        lead, spread, lead_flag, spread_flag = shape
        offset = self.offsets.get("v_off_rise", 0.0) * (1 - released) + self.offsets.get("v_off_fall", 0.0) * released
        offset_flag = self.offsets.get("v_off_bo_rise", 0.0) * (1 - flag_released) + self.offsets.get("v_off_bo_fall", 0.0) * flag_released
        main = self.main_level(supply, celsius, code, released, flag_released) + offset
        flag = self.flag_level(supply, celsius, code, released, flag_released) + offset_flag
        return ((1 - released) * 0.5 * (1 + math.tanh((supply - main + lead) / spread)),
                (1 - flag_released) * 0.5 * (1 + math.tanh((supply - flag + lead_flag) / spread_flag)))

    def supply_basis(self, supply, celsius, code=UNTRIMMED, released=0.0, flag_released=0.0, shape=None):
        """The divider's own current and the terms that SUPPLY_TERMS scale."""
        shape = shape or tuple(self.others.get(name, 1.0) for name in SUPPLY_SHAPE)
        net = self.network(code, released, flag_released)
        main, flag = self.branch_currents(supply, celsius, code, released, flag_released)
        divider = supply / net.total + main * net.bottom / net.total + flag * net.r_b / net.total
        stage, stage_flag = self.approach(supply, celsius, code, released, flag_released, shape)
        return divider, (main, main * (1 - released), flag, flag * (1 - flag_released), supply, stage, stage_flag)

    def supply_current(self, supply, celsius, code=UNTRIMMED, released=0.0, flag_released=0.0):
        divider, terms = self.supply_basis(supply, celsius, code, released, flag_released)
        return divider + sum(self.others.get(name, 0.0) * term for name, term in zip(SUPPLY_TERMS, terms))

    def model_card(self, name="dislocmodel"):
        values = {"vf": self.vf, "dvf_dt": self.dvf_dt, "nf": self.nf, "mf": self.mf, "tnom": self.tnom, **self.resistors,
                  **self.offsets, "v_hold": self.v_hold, **self.others}
        return f".model {name} disloc " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def offsets(parameters, statics, celsius):
    """Supply beyond the balance at which d or db reaches the buffer's trip level, for each edge in statics."""
    return {OFFSETS[edge]: static - parameters.level(edge, static, celsius) for edge, static in statics.items()}


def fit_supply_terms(parameters, celsius, points):
    """SUPPLY_TERMS and SUPPLY_SHAPE from (supply, main released, flag released, current) points of a static staircase.

    The terms are linear, so each shape on a grid gets its least-squares terms, and the shape of
    one path is searched with that of the other held, twice over.
    """
    def residual(shape):
        rows, targets = [], []
        for supply, released, flag_released, current in points:
            divider, terms = parameters.supply_basis(supply, celsius, UNTRIMMED, released, flag_released, shape)
            rows.append(terms)
            targets.append(current - divider)
        terms = least_squares(rows, targets)
        error = sum((sum(term * value for term, value in zip(terms, row)) - target) ** 2 for row, target in zip(rows, targets))
        return error, terms

    shape = (0.05, 0.03, 0.05, 0.03)
    for _ in range(2):
        shape = min(((lead, spread, *shape[2:]) for lead in LEADS for spread in SPREADS), key=lambda one: residual(one)[0])
        shape = min(((*shape[:2], lead, spread) for lead in LEADS for spread in SPREADS), key=lambda one: residual(one)[0])
    return dict(zip(SUPPLY_TERMS, residual(shape)[1])) | dict(zip(SUPPLY_SHAPE, shape))


def keeper_current(pin, supply, values):
    """Current into a trim pin: the keeper, whose gate is the pin inverter's output, and the leakage."""
    gate = supply * (1 - 0.5 * (1 + math.tanh((pin - values["pin_trip"] * supply) / values["pin_width"])))
    overdrive = positive(gate - values["v_keep"], 0.05)
    drain = pin - positive(pin - overdrive, 0.05)
    return values["k_keep"] * (overdrive * drain - 0.5 * drain * drain) + values["g_pin"] * pin


def fit_keeper(points, supply):
    """Keeper, pin inverter and leakage of a trim pin from (pin, current) points of a slow pin sweep,
    in time order, ending with the pin held at the supply.

    Well below the trip the keeper's gate is at the supply and the keeper is in triode,
    I = k (V_ov V - V^2/2), fitted up to 85 % of the level where the current has halved. The
    inverter's trip and width then come from a search over the points around that level.
    """
    peak = max(current for _, current in points)
    beyond = points[[current for _, current in points].index(peak):]
    halved = next((pin for pin, current in beyond if current < 0.5 * peak), None)
    if peak <= 0 or halved is None:
        raise FitError(f"the pin sweep shows no keeper current that ends at a trip (peak {peak:g} A)")
    below = [(pin, current) for pin, current in points if 0.02 * supply < pin < 0.85 * halved]
    linear, square = least_squares([(pin, -pin * pin) for pin, _ in below], [current for _, current in below])
    if linear <= 0 or square <= 0:
        raise FitError(f"the keeper's triode fit gives k V_ov = {linear:g} A/V and k/2 = {square:g} A/V2, both must be positive")
    values = {"k_keep": 2 * square, "v_keep": supply - linear / (2 * square), "g_pin": max(points[-1][1], 0.0) / supply}

    around = [(pin, current) for pin, current in points if 0.85 * halved < pin < halved + 0.1 * supply]
    trips = [(halved + 0.002 * step) / supply for step in range(int(0.15 * supply / 0.002))]
    widths = [0.002 * 1.3 ** step for step in range(20)]

    def error(trip, width):
        trial = values | {"pin_trip": trip, "pin_width": width}
        return sum((keeper_current(pin, supply, trial) - current) ** 2 for pin, current in around)

    trip, width = min(((trip, width) for trip in trips for width in widths), key=lambda pair: error(*pair))
    return values | {"pin_trip": trip, "pin_width": width}
