import dataclasses
import sys

from . import spice
from .codes import UNTRIMMED, pattern, pick_code, spread
from .crossing import rising_crossing
from .errors import TrimError, WindowMissed

TARGET = 3.000  # V

# Share of the bracket that scales with (R1 + R_th)/R2 at code 00000, 27 C: ptat_share of
# `signoff sim signoff/disloc.toml core --corner tt --samples 0` with the core extracted (0.43047).
PTAT_SHARE = 0.430
TRIM_TEMP = 27.0
TEMPERATURES = (0.0, 27.0, 85.0)
LISTED_CODES = (("m16", -16), ("p15", 15))

FIRST_WINDOW = (2.55, 3.55)  # V, the untrimmed threshold's first search
WIDE_WINDOW = (2.0, 4.4)  # V, the bounds of every search
BELOW_PREDICTION = 0.10  # V
ABOVE_PREDICTION = 0.06  # V
OVERLAP = 0.02  # V, kept of a missed window when the search moves on


@dataclasses.dataclass(frozen=True)
class Setup:
    folder: object
    header: object
    cells: object
    top: object
    ladder: object


@dataclasses.dataclass
class Result:
    vth_untrimmed: float
    code: int
    predicted: float
    reachable: bool
    trimmed: dict  # temperature: V
    listed: dict  # label: {temperature: V}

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
        for label, _ in LISTED_CODES:
            rows += [(f"vth_code_{label}_v", f"{self.listed[label][temp]:.6f}") for temp in TEMPERATURES]
            rows.append((f"drift_code_{label}_mv", f"{spread(self.listed[label].values()) * 1e3:.3f}"))
        return rows


def window(predicted):
    low = max(WIDE_WINDOW[0], predicted - BELOW_PREDICTION)
    high = min(WIDE_WINDOW[1], predicted + ABOVE_PREDICTION)
    return (low, high) if high - low > OVERLAP else WIDE_WINDOW


def thresholds(setup, stem, requests):
    """Rising thresholds of (name, code, temperature, window) requests. A request whose window missed
    the edge is searched once more, from the window out to the end of the wide one on the side where
    the edge must lie. One ngspice process for each pass."""
    deck = spice.netlist(setup.header, setup.cells, setup.top)
    found = {}
    for suffix in ("", "_wide"):
        measurements = [spice.Measurement(name, code, temp, *window) for name, code, temp, window in requests]
        waves = spice.run(setup.folder, stem + suffix, deck, measurements)
        again = []
        for request, one in zip(requests, measurements):
            try:
                found[one.name] = rising_crossing(*waves[one.name], after=one.window_begins)
            except WindowMissed as error:
                window = (WIDE_WINDOW[0], one.start + OVERLAP) if error.early else (one.stop - OVERLAP, WIDE_WINDOW[1])
                if suffix or window[1] - window[0] <= OVERLAP:
                    raise TrimError(f"no rising threshold of vok at code {pattern(one.code)} and {one.temp:g} C: {error}") from None
                again.append((*request[:3], window))
        if not again:
            return found
        requests = again


def run(setup, target=TARGET, warn=None):
    warn = warn or (lambda text: print(f"disloc-trim: {text}", file=sys.stderr))
    ratios = setup.ladder.ratios(PTAT_SHARE)

    # UNTRIMMED THRESHOLD
    vth_untrimmed = thresholds(setup, "trim_untrimmed", [("untrimmed_27c", UNTRIMMED, TRIM_TEMP, FIRST_WINDOW)])["untrimmed_27c"]

    # CODE CHOICE
    code, predicted, reachable = pick_code(vth_untrimmed, ratios, target)
    if not reachable:
        ends = sorted(vth_untrimmed * ratio for ratio in ratios.values())
        warn(f"warning: {target:.3f} V lies outside the reachable {ends[0]:.4f} V to {ends[-1]:.4f} V, "
             f"so the end code {pattern(code)} ({code:+d}) is taken")

    # CHECK AND TEMPERATURE SWEEP
    requests = [(f"trimmed_{temp:g}c", code, temp, window(predicted)) for temp in TEMPERATURES]
    for label, listed in LISTED_CODES:
        guess = vth_untrimmed * ratios[listed]
        requests += [(f"code_{label}_{temp:g}c", listed, temp, window(guess)) for temp in TEMPERATURES]
    found = thresholds(setup, "trim_checks", requests)

    trimmed = {temp: found[f"trimmed_{temp:g}c"] for temp in TEMPERATURES}
    listed = {label: {temp: found[f"code_{label}_{temp:g}c"] for temp in TEMPERATURES} for label, _ in LISTED_CODES}
    return Result(vth_untrimmed, code, predicted, reachable, trimmed, listed)
