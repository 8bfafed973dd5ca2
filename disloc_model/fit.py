import dataclasses
import math
import re

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)

# Series segments of disloc_core, in the model's parameter names
TOP_SEGMENTS = ("r_h", "r_s4", "r_s3", "r_s2", "r_s1", "r_s0", "r_t")
TWIN_SEGMENTS = ("r_th", "r_t4", "r_t3", "r_t2", "r_t1", "r_t0", "r_1")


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


@dataclasses.dataclass(frozen=True)
class Parameters:
    vf: float  # V at tnom
    dvf_dt: float  # V/K
    nf: float
    tnom: float  # C
    resistors: dict  # Ohm, by parameter name, with r_bot and r_2
    v_off_rise: float  # V at vdd
    v_off_fall: float
    v_hold: float

    def top(self, released):
        return sum(self.resistors[name] for name in TOP_SEGMENTS[1:]) + (0 if released else self.resistors["r_h"])

    def ratio_n(self, released=False):
        """N at code 00000, where s4 is in and s3 to s0 are shorted."""
        top = self.top(released) - sum(self.resistors[name] for name in ("r_s3", "r_s2", "r_s1", "r_s0"))
        return (top + self.resistors["r_bot"]) / self.resistors["r_bot"]

    def ratio_k(self, released=False):
        """(R1 + R_th)/R2 at code 00000, with the twins of s3 to s0 in and that of s4 out."""
        bottom = self.resistors["r_bot"]
        top = self.ratio_n(released) * bottom - bottom
        twins = sum(self.resistors[name] for name in ("r_t3", "r_t2", "r_t1", "r_t0", "r_1")) + (self.resistors["r_th"] if released else 0)
        return (twins + top * bottom / (top + bottom)) / self.resistors["r_2"]

    def bracket(self, celsius, released=False):
        """V_F + ((R1 + R_th)/R2) n_F V_T ln 8 at code 00000."""
        vf = self.vf + self.dvf_dt * (celsius - self.tnom)
        return vf + self.ratio_k(released) * self.nf * thermal_voltage(celsius) * math.log(8)

    def model_card(self, name="dislocmodel"):
        values = {"vf": self.vf, "dvf_dt": self.dvf_dt, "nf": self.nf, "tnom": self.tnom, **self.resistors,
                  "v_off_rise": self.v_off_rise, "v_off_fall": self.v_off_fall, "v_hold": self.v_hold}
        return f".model {name} disloc " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def offsets(static_rise, static_fall, n_rise, n_fall, bracket_rise, bracket_fall):
    """Supply beyond the current balance at which d reaches the buffer's trip level, rising and falling."""
    return static_rise - n_rise * bracket_rise, static_fall - n_fall * bracket_fall
