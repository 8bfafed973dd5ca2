from pathlib import Path

import pytest

from disloc_trim import prediction
from disloc_trim.codes import CODES, bits, from_bits, pattern, pick_code, spread
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder
from disloc_trim.prediction import Sense
from disloc_trim.procedure import DIODE, FALLING_SENSE, RISING_SENSE, code_ratios, vbo_ratios

ROOT = Path(__file__).resolve().parents[1]
LADDERS = {"small": ROOT / "tests/cases/trim/ladder_small.spice", "circuit": ROOT / "circuits/disloc_core.spice"}
CIRCUIT = LADDERS["circuit"]
TARGET = 3.000


def bisect(function, low, high, steps=200):
    """Root of a rising function between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


def taps(top, upper, lower, vdd, drawn, drawn2):
    """Node voltages of tap and tap2 by nodal analysis, with currents drawn at both."""
    a = [[1 / top + 1 / upper, -1 / upper], [-1 / upper, 1 / upper + 1 / lower]]
    b = [vdd / top - drawn, -drawn2]
    det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
    return (b[0] * a[1][1] - a[0][1] * b[1]) / det, (a[0][0] * b[1] - a[1][0] * b[0]) / det


def edge_by_search(ladder, code, sense, falling):
    """A threshold searched straight on the network, apart from the package's closed forms."""
    diode = sense.diode
    top = ladder.top(code, released=falling)
    upper, lower = ladder.upper_bottom(), ladder.lower_bottom()
    deciding = ladder.r1_flag(code, flagged=False) if falling else ladder.r1(code)
    other = ladder.r1(code, released=True) if falling else ladder.r1_flag(code, flagged=True)

    def miss(vdd):
        current = sense.balance(vdd)

        def other_miss(load):
            pair = (load, current) if falling else (current, load)
            node = taps(top, upper, lower, vdd, *pair)[0 if falling else 1]
            return load * other - node + diode.at(load)

        load = bisect(other_miss, 1e-12, 1e-5)
        pair = (load, current) if falling else (current, load)
        node = taps(top, upper, lower, vdd, *pair)[1 if falling else 0]
        return current * deciding + diode.at(current) - node

    return bisect(lambda vdd: -miss(vdd), 2.0, 5.0)


def test_code_patterns():
    assert pattern(0) == "00000"
    assert pattern(-16) == "10000"
    assert pattern(15) == "01111"
    assert pattern(-1) == "11111"
    assert bits(-3) == (1, 1, 1, 0, 1)
    assert [from_bits(pattern(code)) for code in CODES] == list(CODES)
    with pytest.raises(ValueError):
        bits(16)
    with pytest.raises(ValueError):
        from_bits("0101")


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
@pytest.mark.parametrize("vth_untrimmed", [2.75, 3.25])
def test_pick_matches_brute_force(ladder, vth_untrimmed):
    ratios = code_ratios(read_ladder(ladder))
    predicted = {code: vth_untrimmed * ratios[code] for code in CODES}
    best = min(CODES, key=lambda code: abs(predicted[code] - TARGET))

    code, volts, reachable = pick_code(vth_untrimmed, ratios, TARGET)
    assert code == best
    assert volts == pytest.approx(predicted[best], rel=1e-12)
    if reachable:
        neighbour = code + 1 if volts < TARGET else code - 1
        assert abs(volts - TARGET) <= abs(predicted[neighbour] - volts) / 2 + 1e-12
    else:
        assert code in (-16, 15)


@pytest.mark.parametrize("vth_untrimmed", [2.75, 3.25])
def test_reach_covers_the_specified_parts(vth_untrimmed):
    assert pick_code(vth_untrimmed, code_ratios(read_ladder(CIRCUIT)), TARGET)[2], f"3.000 V is out of reach from {vth_untrimmed} V"


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
def test_window_trims_within_the_limits(ladder):
    # vth_trimmed must lie within 2.955 V to 3.045 V from every untrimmed threshold of 2.75 V to 3.25 V.
    ratios = code_ratios(read_ladder(ladder))
    for step in range(51):
        vth_untrimmed = 2.75 + step * 0.01
        assert 2.955 <= pick_code(vth_untrimmed, ratios, TARGET)[1] <= 3.045, vth_untrimmed


LINEAR = {code: 1 + 0.01 * code for code in CODES}


@pytest.mark.parametrize("vth_untrimmed, expected", [(3.0 / 1.0304, 3), (3.0 / 1.0296, 3), (3.0 / 1.0306, 3), (3.0 / 1.0294, 3),
                                                     (3.0 / 1.0344, 3), (3.0 / 1.0356, 4), (3.0 / 0.9656, -3), (3.0 / 0.9644, -4)])
def test_nearest_code_on_either_side(vth_untrimmed, expected):
    assert pick_code(vth_untrimmed, LINEAR, TARGET)[0] == expected


def test_nearest_code_whatever_the_order():
    forward = {code: 1 + 0.01 * code for code in CODES}
    backward = dict(reversed(list(forward.items())))
    for ratios in (forward, backward):
        assert pick_code(3.0 / 1.047, ratios, TARGET)[0] == 5
        assert pick_code(3.0 / 1.043, ratios, TARGET)[0] == 4


def test_exact_tie_goes_toward_untrimmed():
    assert pick_code(3.0, {-1: 0.75, 1: 1.25, 0: 0.5}, TARGET)[0] == -1
    assert pick_code(3.0, {1: 1.25, -1: 0.75, 0: 0.5}, TARGET)[0] == -1
    assert pick_code(3.0, {2: 1.25, -1: 0.75}, TARGET)[0] == -1
    assert pick_code(3.0, {-2: 0.75, 1: 1.25}, TARGET)[0] == 1


@pytest.mark.parametrize("vth_untrimmed, expected", [(2.5, 15), (3.6, -16)])
def test_out_of_reach_takes_the_end_code(vth_untrimmed, expected):
    code, volts, reachable = pick_code(vth_untrimmed, LINEAR, TARGET)
    assert (code, reachable) == (expected, False)
    assert volts == pytest.approx(vth_untrimmed * LINEAR[expected])


@pytest.mark.parametrize("values", [(2.99, 3.00, 3.02), (3.02, 3.00, 2.99), (3.00, 3.02, 2.99), (2.99, 3.02, 3.00)])
def test_spread_is_a_magnitude_in_any_order(values):
    assert spread(values) == pytest.approx(0.03)


def test_spread_needs_values():
    with pytest.raises(ValueError):
        spread([])


# PREDICTION
SENSES = {"rising": RISING_SENSE, "falling": FALLING_SENSE, "no pull": Sense(DIODE)}

# Static thresholds of the core bench at 27 C (vth_rise_static_v, vth_m16_v, vth_p15_v,
# vbo_fall_static_v, vbo_m16_v, vbo_p15_v), with d and db tied at 2.0 V.
STATIC_RISING = {0: 3.001322, -16: 2.685635, 15: 3.267377}
STATIC_FALLING = {0: 3.304073, -16: 2.948702, 15: 3.589555}


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
@pytest.mark.parametrize("sense", SENSES.values(), ids=SENSES.keys())
@pytest.mark.parametrize("code", [-16, -9, 0, 6, 15])
def test_network_matches_a_nodal_search(ladder, sense, code):
    ladder = read_ladder(ladder)
    assert prediction.rising(ladder, code, sense).supply == pytest.approx(edge_by_search(ladder, code, sense, False), abs=1e-9)
    assert prediction.falling(ladder, code, sense).supply == pytest.approx(edge_by_search(ladder, code, sense, True), abs=1e-9)


def test_ratios_are_those_of_the_edges():
    ladder = read_ladder(CIRCUIT)
    rising, falling = code_ratios(ladder), vbo_ratios(ladder)
    for code in (-16, -1, 0, 1, 15):
        assert rising[code] == pytest.approx(prediction.rising(ladder, code, RISING_SENSE).supply / prediction.rising(ladder, 0, RISING_SENSE).supply)
        assert falling[code] == pytest.approx(prediction.falling(ladder, code, FALLING_SENSE).supply / prediction.falling(ladder, 0, FALLING_SENSE).supply)


def test_loads_are_those_of_the_core_bench():
    # load_main_na and load_flag_na of the same run: the other branch's current at each balance.
    ladder = read_ladder(CIRCUIT)
    assert prediction.rising(ladder, 0, RISING_SENSE).load == pytest.approx(67.15e-9, rel=0.01)
    assert prediction.falling(ladder, 0, FALLING_SENSE).load == pytest.approx(127.95e-9, rel=0.01)


@pytest.mark.parametrize("static, edge", [(STATIC_RISING, prediction.rising), (STATIC_FALLING, prediction.falling)], ids=["rising", "falling"])
@pytest.mark.parametrize("sense", [Sense(DIODE), RISING_SENSE, FALLING_SENSE], ids=["no pull", "rising pull", "falling pull"])
def test_static_thresholds_within_a_step_tolerance(static, edge, sense):
    ladder = read_ladder(CIRCUIT)
    for code in (-16, 15):
        predicted = static[0] * edge(ladder, code, sense).supply / edge(ladder, 0, sense).supply
        assert abs(predicted - static[code]) < 1e-3 * abs(code), code


@pytest.mark.xfail(strict=True, reason="on the sizes with a 58.5 kOhm step the flag sense misses by 0.11 mV a step at 10000 with the main sense's pull, over the 0.1 mV bound")
def test_static_pull_of_one_sense_predicts_the_other():
    # With d held at 2.0 V the balance current falls faster with the supply than in the macro.
    # The pull that fits the main sense at 10000 must fit it at 01111 and the flag sense at both,
    # which checks the load terms and the two-tap network apart from the pull.
    ladder = read_ladder(CIRCUIT)

    def per_step(pull, edge, static):
        sense = Sense(DIODE, pull=pull)
        return [(static[0] * edge(ladder, code, sense).supply / edge(ladder, 0, sense).supply - static[code]) / abs(code) for code in (-16, 15)]

    pull = bisect(lambda pull: -per_step(pull, prediction.rising, STATIC_RISING)[0], -0.1, 0.1)
    assert -0.05 < pull < -0.02
    assert max(map(abs, per_step(pull, prediction.rising, STATIC_RISING))) < 0.05e-3
    assert max(map(abs, per_step(pull, prediction.falling, STATIC_FALLING))) < 0.1e-3


@pytest.mark.parametrize("vth_untrimmed", [2.80, 3.25])
@pytest.mark.parametrize("share", [0.5, 1.5])
def test_window_ends_trim_within_half_a_step(vth_untrimmed, share):
    # A part whose balance current pulls at half or one and a half times the typed rate, measured
    # once at 00000 and trimmed by the package.
    ladder = read_ladder(CIRCUIT)
    sense = Sense(DIODE, pull=RISING_SENSE.pull * share)
    base = prediction.rising(ladder, 0, sense).supply
    actual = {code: vth_untrimmed * prediction.rising(ladder, code, sense).supply / base for code in CODES}
    code, predicted, reachable = pick_code(vth_untrimmed, code_ratios(ladder), TARGET)
    assert reachable
    assert predicted == pytest.approx(actual[code], abs=2e-3)
    neighbour = code + 1 if actual[code] < TARGET else code - 1
    assert abs(actual[code] - TARGET) <= abs(actual[neighbour] - actual[code]) / 2 + 2e-3


def test_window_ends_land_on_the_expected_codes():
    # 2.75 V needs +9.09 % and 3.25 V needs -7.69 %, about 15 and 12 steps of 0.6 to 0.7 %.
    ratios = code_ratios(read_ladder(CIRCUIT))
    assert pick_code(2.75, ratios, TARGET)[0] in (14, 15)
    assert pick_code(3.25, ratios, TARGET)[0] in (-13, -12, -11)


def test_twins_share_one_factor_in_each_branch():
    segments = read_ladder(CIRCUIT).segments
    tops = [("vdd", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "n5"), ("n5", "n6")]
    main = [("tap", "m1"), ("m1", "m2"), ("m2", "m3"), ("m3", "m4"), ("m4", "m5"), ("m5", "m6")]
    flag = [("k1", "k2"), ("k2", "k3"), ("k3", "k4"), ("k4", "k5"), ("k5", "k6")]
    for twins, segments_of in ((main, tops), (flag, tops[1:])):
        factors = [segments[twin] / segments[segment] for twin, segment in zip(twins, segments_of)]
        assert max(factors) / min(factors) - 1 < 3e-3, factors


def test_vbo_tracks_the_rising_threshold():
    # V_BO shares the trim segments, so it follows the rising threshold's ratio over the code
    # within 1 mV a step at 3.30 V, where it went 8 to 10 mV a step off without twins in R1'.
    ladder = read_ladder(CIRCUIT)
    rising, falling = code_ratios(ladder), vbo_ratios(ladder)
    assert all(abs(falling[code] - rising[code]) * 3.30 < 1e-3 * abs(code) for code in CODES if code)


def test_branch_without_an_operating_point_is_refused():
    with pytest.raises(TrimError, match="has no operating point"):
        prediction.branch_current(-0.1, 1e6, DIODE)
