from pathlib import Path

import pytest

from disloc_trim.codes import CODES, bits, from_bits, pattern, pick_code, spread
from disloc_trim.ladder import read_ladder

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
    return (top + segments["tap", "vss"]) / segments["tap", "vss"]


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
    predicted = {code: vth_untrimmed * divider_ratio(segments, code) / divider_ratio(segments, 0) for code in CODES}
    best = min(CODES, key=lambda code: abs(predicted[code] - TARGET))

    code, volts, reachable = pick_code(vth_untrimmed, read_ladder(ladder).ratios(), TARGET)
    assert code == best
    assert volts == pytest.approx(predicted[best], rel=1e-12)
    if reachable:
        neighbour = code + 1 if volts < TARGET else code - 1
        assert abs(volts - TARGET) <= abs(predicted[neighbour] - volts) / 2 + 1e-12
    else:
        assert code in (-16, 15)


@pytest.mark.parametrize("ladder", LADDERS.values(), ids=LADDERS.keys())
def test_reach_covers_the_specified_parts(ladder):
    ratios = read_ladder(ladder).ratios()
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
