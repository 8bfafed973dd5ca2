from pathlib import Path

import pytest

from disloc_trim.codes import CODES, bits, from_bits, pattern, pick_code, spread
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder
from disloc_trim.procedure import PTAT_SHARE

ROOT = Path(__file__).resolve().parents[1]
LADDERS = {"small": ROOT / "tests/cases/trim/ladder_small.spice", "circuit": ROOT / "circuits/disloc_core.spice"}
TARGET = 3.000


def divider_ratio(segments, code):
    """N(code) straight from the code table, apart from the package's own."""
    word = code & 0b11111
    top = segments["vdd", "n1"] + segments["n6", "tap"]
    top += segments["n1", "n2"] * (not word & 0b10000)
    top += segments["n2", "n3"] * bool(word & 0b01000)
    top += segments["n3", "n4"] * bool(word & 0b00100)
    top += segments["n4", "n5"] * bool(word & 0b00010)
    top += segments["n5", "n6"] * bool(word & 0b00001)
    bottom = segments["tap", "lo"] + segments["lo", "vss"]
    return (top + bottom) / bottom


def branch(segments, code):
    """R1 + R_th in lockout, the twins switched the other way from their top segments."""
    word = code & 0b11111
    ratio = divider_ratio(segments, code)
    bottom = segments["tap", "lo"] + segments["lo", "vss"]
    twins = segments["m6", "g"]
    twins += segments["m1", "m2"] * bool(word & 0b10000)
    twins += segments["m2", "m3"] * (not word & 0b01000)
    twins += segments["m3", "m4"] * (not word & 0b00100)
    twins += segments["m4", "m5"] * (not word & 0b00010)
    twins += segments["m5", "m6"] * (not word & 0b00001)
    return twins + bottom * (ratio - 1) / ratio


def predicted_ratio(segments, code, share=PTAT_SHARE):
    n = divider_ratio(segments, code) / divider_ratio(segments, 0)
    return n * (1 - share + share * branch(segments, code) / branch(segments, 0))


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
    segments = read_ladder(ladder).segments
    predicted = {code: vth_untrimmed * predicted_ratio(segments, code) for code in CODES}
    best = min(CODES, key=lambda code: abs(predicted[code] - TARGET))

    code, volts, reachable = pick_code(vth_untrimmed, read_ladder(ladder).ratios(PTAT_SHARE), TARGET)
    assert code == best
    assert volts == pytest.approx(predicted[best], rel=1e-12)
    if reachable:
        neighbour = code + 1 if volts < TARGET else code - 1
        assert abs(volts - TARGET) <= abs(predicted[neighbour] - volts) / 2 + 1e-12
    else:
        assert code in (-16, 15)


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
def test_reach_covers_the_specified_parts(ladder):
    ratios = read_ladder(ladder).ratios(PTAT_SHARE)
    for vth_untrimmed in (2.75, 3.25):
        assert pick_code(vth_untrimmed, ratios, TARGET)[2], f"3.000 V is out of reach from {vth_untrimmed} V"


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


# PREDICTION WITH R1 + R_TH
CIRCUIT = LADDERS["circuit"]


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
def test_prediction_follows_n_and_the_supply_branch(ladder):
    segments = read_ladder(ladder).segments
    ratios = read_ladder(ladder).ratios(PTAT_SHARE)
    for code in CODES:
        assert ratios[code] == pytest.approx(predicted_ratio(segments, code), rel=1e-12), code


@pytest.mark.parametrize("code", [-16, 15])
def test_prediction_at_the_code_ends(code):
    # R1 + R_th is lower at both ends than at 00000, so N alone predicts several mV too high there.
    # The tolerance is a hundredth of that, so a doubled share or a swapped sign cannot pass.
    segments = read_ladder(CIRCUIT).segments
    predicted = 3.0 * read_ladder(CIRCUIT).ratios(PTAT_SHARE)[code]
    n_only = 3.0 * divider_ratio(segments, code) / divider_ratio(segments, 0)
    assert predicted == pytest.approx(3.0 * predicted_ratio(segments, code), abs=5e-5)
    assert 4e-3 < n_only - predicted < 9e-3


def true_thresholds(segments, vth_untrimmed, share):
    return {code: vth_untrimmed * predicted_ratio(segments, code, share) for code in CODES}


@pytest.mark.parametrize("share", [0.40, PTAT_SHARE, 0.46], ids=["share 0.40", "share as typed", "share 0.46"])
@pytest.mark.parametrize("vth_untrimmed", [2.75, 3.25])
def test_window_ends_trim_within_half_a_step(vth_untrimmed, share):
    # A part whose bracket splits by share, measured once at 00000 and trimmed by the package.
    segments = read_ladder(CIRCUIT).segments
    actual = true_thresholds(segments, vth_untrimmed, share)
    code, predicted, reachable = pick_code(vth_untrimmed, read_ladder(CIRCUIT).ratios(PTAT_SHARE), TARGET)
    assert reachable
    assert predicted == pytest.approx(actual[code], abs=1e-3)
    neighbour = code + 1 if actual[code] < TARGET else code - 1
    assert abs(actual[code] - TARGET) <= abs(actual[neighbour] - actual[code]) / 2 + 1e-4
    if share == PTAT_SHARE:
        assert code == min(CODES, key=lambda one: abs(actual[one] - TARGET))


def test_window_ends_land_on_the_expected_codes():
    # 2.75 V needs +9.09 % and 3.25 V needs -7.69 %, about 15 and 12.5 steps of 0.62 %.
    ratios = read_ladder(CIRCUIT).ratios(PTAT_SHARE)
    assert pick_code(2.75, ratios, TARGET)[0] == 15
    assert pick_code(3.25, ratios, TARGET)[0] in (-13, -12)


def test_twins_keep_the_supply_branch_flat():
    ladder = read_ladder(CIRCUIT)
    branch_untrimmed = ladder.supply_branch(0)
    low, high = ladder.supply_branch(-16), ladder.supply_branch(15)
    assert abs(low / high - 1) < 1e-3
    assert all(abs(ladder.supply_branch(code) / branch_untrimmed - 1) < 6e-3 for code in CODES)
    assert abs(ladder.supply_branch(0, released=True) / branch_untrimmed - 1) < 1e-3


def test_twin_factor_is_the_least_squares_slope():
    ladder = read_ladder(CIRCUIT)
    tops = [ladder.top(code) for code in CODES]
    thevenins = [ladder.thevenin(code) for code in CODES]
    mean_top, mean_thevenin = sum(tops) / len(tops), sum(thevenins) / len(thevenins)
    slope = (sum((top - mean_top) * (value - mean_thevenin) for top, value in zip(tops, thevenins))
             / sum((top - mean_top) ** 2 for top in tops))
    segments = ladder.segments
    pairs = [(("tap", "m1"), ("vdd", "n1")), (("m1", "m2"), ("n1", "n2")), (("m2", "m3"), ("n2", "n3")),
             (("m3", "m4"), ("n3", "n4")), (("m4", "m5"), ("n4", "n5")), (("m5", "m6"), ("n5", "n6"))]
    for twin, segment in pairs:
        assert segments[twin] / segments[segment] == pytest.approx(slope, rel=3e-3), twin


@pytest.mark.parametrize("share", [-0.1, 1.0, 1.5])
def test_share_outside_the_bracket_is_refused(share):
    with pytest.raises(TrimError, match="PTAT share"):
        read_ladder(CIRCUIT).ratios(share)
