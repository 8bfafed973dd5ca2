import dataclasses
import sys
from pathlib import Path

from . import prediction, spice
from .codes import CODES, UNTRIMMED, pattern, pick_code, spread
from .crossing import crossing, highest
from .errors import TrimError, WindowMissed

TARGET = 3.000  # V

# CONSTANTS OF THE PREDICTION
# Composite diode at 27 C: ic_na, vf_v and dvf_dlni_mv of `signoff sim signoff/disloc.toml core
# --corner tt --samples 0 --schematic` on the circuits of be4c2f5 (98.74999 nA, 1.344440 V,
# 80.92296 mV).
DIODE = prediction.Diode(current=98.74999e-9, voltage=1.344440, slope=80.92296e-3)

# A sense decides where its branch current balances the PTAT branch, and that current falls as
# the supply rises, because the drain voltages in the sense follow vdd. The pulls are fitted to
# the listed codes of this procedure at tt without mismatch on the same circuits, where the errors
# at 10000 and 01111 were 3.5 mV (rising) and 2.9 mV (V_BO) without them. The core bench holds d
# at 2.0 V, which pulls about three times harder.
RISING_SENSE = prediction.Sense(DIODE, pull=-0.0102)  # 1/V
FALLING_SENSE = prediction.Sense(DIODE, pull=-0.0072)  # 1/V

TRIM_TEMP = 27.0
TEMPERATURES = (0.0, 27.0, 85.0)
LISTED_CODES = (("m16", -16), ("p15", 15))

FIRST_WINDOW = (2.55, 3.55)  # V, the untrimmed threshold's first search
FIRST_FALL_SPAN = 0.15  # V either side of the predicted V_BO of 00000, its first search
WIDE_WINDOW = (2.0, 4.4)  # V, the bounds of every search
BELOW_PREDICTION = 0.10  # V
ABOVE_PREDICTION = 0.06  # V
OVERLAP = 0.02  # V, kept of a missed window when the search moves on
FLAG_HYSTERESIS = 0.10  # V, release over V_BO, where the release's window is centred

# Fast power-ups that stop under the part's own rising threshold, and under its flag's release,
# where vok must stay low and bod asserted. Each is read from 1.2 V up to 1 ms after the ramp.
POWERUP_RISES = {"vok": (("10us", 10e-6), ("100us", 100e-6)), "bod": (("10us", 10e-6),)}  # s, from 0 V to the level
POWERUP_MARGINS = (("20mv", 0.020), ("50mv", 0.050))  # V under the edge
POWERUP_FROM = 1.2  # V

# Parts at both ends of the untrimmed window, made by an offset on r2t of the main sense. The
# offsets put the untrimmed rising threshold near 2.77 V and 3.23 V at tt without mismatch.
END_PARTS = (("low_end", 9.10e-3), ("high_end", -9.15e-3))  # V


@dataclasses.dataclass(frozen=True)
class Setup:
    folder: object
    header: object
    cells: object
    top: object
    ladder: object
    core: object = None  # netlist of disloc_core, for the end parts' copies of the top


@dataclasses.dataclass
class Result:
    vth_untrimmed: float
    vbo_untrimmed: float
    code: int
    predicted: float
    reachable: bool
    trimmed: dict  # temperature: V
    vbo_trimmed: dict  # temperature: V
    listed: dict  # label: {temperature: V}
    vbo_listed: dict  # label: {temperature: V}
    listed_predicted: dict  # label: (rising, V_BO) at TRIM_TEMP
    release: float = None  # V, flag release at the chosen code and TRIM_TEMP
    releases: dict = dataclasses.field(default_factory=dict)  # (label, temperature): V, at the listed codes
    powerups: dict = dataclasses.field(default_factory=dict)  # name: V, highest vok or drop of bod under vdd

    def figures(self):
        """(name, text) pairs in the order they are printed."""
        rows = [
            ("vth_untrimmed_v", f"{self.vth_untrimmed:.6f}"),
            ("error_before_mv", f"{(self.vth_untrimmed - TARGET) * 1e3:.3f}"),
            ("trim_code", f"{self.code:d}"),
            ("error_after_mv", f"{(self.trimmed[TRIM_TEMP] - TARGET) * 1e3:.3f}"),
        ]
        rows += [("vth_trimmed_v", f"{self.trimmed[temp]:.6f}") for temp in TEMPERATURES]
        rows.append(("drift_mv", f"{spread(self.trimmed.values()) * 1e3:.3f}"))
        rows.append(("vbo_untrimmed_v", f"{self.vbo_untrimmed:.6f}"))
        rows += [("vbo_trimmed_v", f"{self.vbo_trimmed[temp]:.6f}") for temp in TEMPERATURES]
        rows.append(("vbo_drift_mv", f"{spread(self.vbo_trimmed.values()) * 1e3:.3f}"))
        if self.release is not None:
            rows.append(("flag_hysteresis_v", f"{self.release - self.vbo_trimmed[TRIM_TEMP]:.6f}"))
        for output in ("vok", "bod"):
            levels = {name: level for name, level in self.powerups.items() if name.startswith(f"powerup_{output}_")}
            if levels:
                rows.append((f"powerup_{output}_max_v", f"{max(levels.values()):.6f}"))
                rows += [(f"{name}_v", f"{level:.6f}") for name, level in levels.items()]
        for label, _ in LISTED_CODES:
            if label not in self.listed_predicted:
                continue
            rise, fall = self.listed_predicted[label]
            rows += [(f"vth_code_{label}_v", f"{self.listed[label][temp]:.6f}") for temp in TEMPERATURES]
            rows.append((f"drift_code_{label}_mv", f"{spread(self.listed[label].values()) * 1e3:.3f}"))
            rows.append((f"prediction_error_{label}_mv", f"{(self.listed[label][TRIM_TEMP] - rise) * 1e3:.3f}"))
            rows += [(f"vbo_code_{label}_v", f"{self.vbo_listed[label][temp]:.6f}") for temp in TEMPERATURES]
            rows.append((f"vbo_prediction_error_{label}_mv", f"{(self.vbo_listed[label][TRIM_TEMP] - fall) * 1e3:.3f}"))
        for (label, temp), level in self.releases.items():
            rows.append((f"flag_hysteresis_code_{label}_{temp:g}c_v", f"{level - self.vbo_listed[label][temp]:.6f}"))
        return rows

    def end_figures(self, part):
        """The figures of a part at one end of the untrimmed window, each name led by the part's."""
        rows = [(f"{part}_vth_untrimmed_v", f"{self.vth_untrimmed:.6f}"), (f"{part}_trim_code", f"{self.code:d}")]
        rows += [(f"{part}_vth_trimmed_v", f"{self.trimmed[temp]:.6f}") for temp in TEMPERATURES]
        rows += [(f"{part}_vbo_trimmed_v", f"{self.vbo_trimmed[temp]:.6f}") for temp in TEMPERATURES]
        return rows


def code_ratios(ladder):
    """Predicted rising threshold of every code over that of 00000."""
    supplies = {code: prediction.rising(ladder, code, RISING_SENSE).supply for code in CODES}
    return {code: supplies[code] / supplies[UNTRIMMED] for code in CODES}


def vbo_ratios(ladder):
    """Predicted V_BO of every code over that of 00000."""
    supplies = {code: prediction.falling(ladder, code, FALLING_SENSE).supply for code in CODES}
    return {code: supplies[code] / supplies[UNTRIMMED] for code in CODES}


def window(predicted):
    low = max(WIDE_WINDOW[0], predicted - BELOW_PREDICTION)
    high = min(WIDE_WINDOW[1], predicted + ABOVE_PREDICTION)
    return (low, high) if high - low > OVERLAP else WIDE_WINDOW


def _measurement(name, code, temp, window, kind):
    low, high = window
    if kind == "fall":
        return spice.Measurement(name, code, temp, high, low)
    return spice.Measurement(name, code, temp, low, high, release=kind == "release")


def _edge(one, waves):
    time, vdd, vok, bod = waves
    if one.signal == "vok":
        return crossing(time, vdd, vok, after=one.window_begins)
    found = crossing(time, vdd, bod, after=one.window_begins, rises=one.output_rises, name="bod")
    if one.falling:
        # bod is asserted whenever vok is low, so an assertion is V_BO only with vok still high.
        index = next(index for index, level in enumerate(vdd) if time[index] >= one.window_begins and level <= found)
        if vok[index] < vdd[index] / 2:
            raise TrimError(f"bod rose at {found:.4f} V with vok low, so the flag did not assert ahead of the lockout")
    return found


def _what(one):
    if one.release:
        return "flag release of bod"
    return "V_BO of bod" if one.falling else "rising threshold of vok"


def thresholds(setup, stem, requests):
    """Edges of (name, code, temperature, window) or (name, code, temperature, window, kind)
    requests, kind "rise" (vok on a rising supply, the default), "fall" (bod asserted on a falling
    supply) or "release" (bod released on a rising one). A request whose window missed the edge is
    searched once more, from the window out to the end of the wide one on the side where the edge
    must lie. One ngspice process for each pass."""
    deck = spice.netlist(setup.header, setup.cells, setup.top)
    requests = [(*request, "rise") if len(request) == 4 else tuple(request) for request in requests]
    found = {}
    for suffix in ("", "_wide"):
        measurements = [_measurement(*request) for request in requests]
        waves = spice.run(setup.folder, stem + suffix, deck, measurements)
        again = []
        for request, one in zip(requests, measurements):
            try:
                found[one.name] = _edge(one, waves[one.name])
            except WindowMissed as error:
                low, high = request[3]
                below = error.early != one.falling
                missed = (WIDE_WINDOW[0], low + OVERLAP) if below else (high - OVERLAP, WIDE_WINDOW[1])
                if suffix or missed[1] - missed[0] <= OVERLAP:
                    hint = f", so the flag was still asserted at the top of the fall ({one.top:.3f} V)" if one.falling and error.early else ""
                    raise TrimError(f"no {_what(one)} at code {pattern(one.code)} and {one.temp:g} C: {error}{hint}") from None
                again.append((*request[:3], missed, request[4]))
        if not again:
            return found
        requests = again


def run(setup, target=TARGET, warn=None, listed=True, vbo_untrimmed=None, powerup_temp=None):
    """The whole procedure on one part. Without listed, only the untrimmed edges and the checks at
    the chosen code are run. A known vbo_untrimmed is taken as it is. With powerup_temp, one of
    TEMPERATURES, the fast power-ups run at the chosen code and that temperature."""
    if powerup_temp is not None and powerup_temp not in TEMPERATURES:
        raise TrimError(f"the power-ups run at one of {', '.join(f'{temp:g}' for temp in TEMPERATURES)} C, not {powerup_temp:g} C")
    warn = warn or (lambda text: print(f"disloc-trim: {text}", file=sys.stderr))
    ratios, falls = code_ratios(setup.ladder), vbo_ratios(setup.ladder)

    # UNTRIMMED EDGES
    requests = [("untrimmed_27c", UNTRIMMED, TRIM_TEMP, FIRST_WINDOW)]
    if vbo_untrimmed is None:
        guess = prediction.falling(setup.ladder, UNTRIMMED, FALLING_SENSE).supply
        requests.append(("vbo_untrimmed_27c", UNTRIMMED, TRIM_TEMP, (guess - FIRST_FALL_SPAN, guess + FIRST_FALL_SPAN), "fall"))
    found = thresholds(setup, "trim_untrimmed", requests)
    vth_untrimmed = found["untrimmed_27c"]
    vbo_untrimmed = found.get("vbo_untrimmed_27c", vbo_untrimmed)

    # CODE CHOICE
    code, predicted, reachable = pick_code(vth_untrimmed, ratios, target)
    if not reachable:
        ends = sorted(vth_untrimmed * ratio for ratio in ratios.values())
        warn(f"warning: {target:.3f} V lies outside the reachable {ends[0]:.4f} V to {ends[-1]:.4f} V, "
             f"so the end code {pattern(code)} ({code:+d}) is taken")

    # CHECK AND TEMPERATURE SWEEP
    vbo_predicted = vbo_untrimmed * falls[code]
    requests = [(f"trimmed_{temp:g}c", code, temp, window(predicted)) for temp in TEMPERATURES]
    requests += [(f"vbo_trimmed_{temp:g}c", code, temp, window(vbo_predicted), "fall") for temp in TEMPERATURES]
    listed_predicted = {}
    release_temps = {TRIM_TEMP} if listed else set()
    if powerup_temp is not None:
        release_temps.add(powerup_temp)
    requests += [(f"release_{temp:g}c", code, temp, window(vbo_predicted + FLAG_HYSTERESIS), "release") for temp in sorted(release_temps)]
    if listed:
        for label, one in LISTED_CODES:
            listed_predicted[label] = (vth_untrimmed * ratios[one], vbo_untrimmed * falls[one])
            requests += [(f"code_{label}_{temp:g}c", one, temp, window(listed_predicted[label][0])) for temp in TEMPERATURES]
            requests += [(f"vbo_code_{label}_{temp:g}c", one, temp, window(listed_predicted[label][1]), "fall") for temp in TEMPERATURES]

        # The flag's hysteresis is PTAT and scales with the code, so it is widest at 01111 and
        # 85 C and narrowest at 10000 and 0 C.
        for label, temp, hysteresis in (("p15", 85.0, 0.13), ("m16", 0.0, 0.08)):
            requests.append((f"release_{label}_{temp:g}c", dict(LISTED_CODES)[label], temp,
                             window(listed_predicted[label][1] + hysteresis), "release"))
    found = thresholds(setup, "trim_checks", requests)

    def by_temperature(prefix):
        return {temp: found[f"{prefix}_{temp:g}c"] for temp in TEMPERATURES}

    result = Result(vth_untrimmed, vbo_untrimmed, code, predicted, reachable, by_temperature("trimmed"), by_temperature("vbo_trimmed"),
                    {label: by_temperature(f"code_{label}") for label in listed_predicted},
                    {label: by_temperature(f"vbo_code_{label}") for label in listed_predicted}, listed_predicted,
                    found.get("release_27c") if listed else None,
                    {(label, temp): found[f"release_{label}_{temp:g}c"] for label, temp in (("p15", 85.0), ("m16", 0.0)) if listed})
    if powerup_temp is not None:
        result.powerups = powerups(setup, code, powerup_temp, result.trimmed[powerup_temp], found[f"release_{powerup_temp:g}c"])
    return result


def powerups(setup, code, temp, rising, release):
    """Highest vok on the power-ups under the rising threshold, and highest drop of bod under vdd
    on those under the flag's release, from POWERUP_FROM up. Returns {name: V}."""
    ramps = [(output, spice.PowerUp(f"powerup_{output}_{rise_label}_{margin_label}", code, temp, edge - margin, rise))
             for output, edge in (("vok", rising), ("bod", release))
             for rise_label, rise in POWERUP_RISES[output] for margin_label, margin in POWERUP_MARGINS]
    waves = spice.run(setup.folder, "trim_powerups", spice.netlist(setup.header, setup.cells, setup.top), [one for _, one in ramps])
    levels = {}
    for output, one in ramps:
        time, vdd, vok, bod = waves[one.name]
        values = vok if output == "vok" else [supply - level for supply, level in zip(vdd, bod)]
        levels[one.name] = highest(time, vdd, values, POWERUP_FROM, one.end_time, name=output)
    return levels


def end_parts(setup, result, warn=None):
    """The whole procedure on the parts at both ends of the untrimmed window, made from the part
    of result. The offset leaves the flag sense alone, so their V_BO of 00000 is that of result.
    Returns {part: Result}."""
    if setup.core is None:
        raise TrimError("the end parts need the netlist of disloc_core for their copies of the top")
    results = {}
    for part, volts in END_PARTS:
        folder = Path(setup.folder) / part
        folder.mkdir(exist_ok=True)
        top = spice.offset_top(setup.top, setup.core, volts, folder / "top.spice")
        results[part] = run(dataclasses.replace(setup, folder=folder, top=top), warn=warn, listed=False, vbo_untrimmed=result.vbo_untrimmed)
    return results
