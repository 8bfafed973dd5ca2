from pathlib import Path

import pytest

from disloc_trim.errors import TrimError
from disloc_trim.ladder import SEGMENTS, read_ladder, resistance
from disloc_trim.procedure import code_ratios, vbo_ratios

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests/cases/trim/ladder_small.spice"
CORE = ROOT / "circuits/disloc_core.spice"


def kit_ohms(width, length, copies=1):
    return (2 * 188.2 / (width - 0.056 + 1.41) + 2000 * (length - 0.0592) / (width - 0.056)) / copies


def test_resistance_matches_the_kit_equation():
    assert resistance(1.41, 10) == pytest.approx(14819.78, abs=0.01)
    assert resistance(0.69, 100.5) == pytest.approx(317032.1, abs=0.1)
    assert resistance(1.41, 40, 2) == pytest.approx(resistance(1.41, 40) / 2)


def test_resistance_rejects_narrow_width():
    with pytest.raises(TrimError, match="below 0.69 um"):
        resistance(0.68, 10)


def test_small_ladder_segments():
    ladder = read_ladder(SMALL)
    expected = {
        ("vdd", "n1"): 2 * kit_ohms(1.41, 93.6),
        ("n1", "n2"): 2 * kit_ohms(1.41, 267),
        ("n2", "n3"): kit_ohms(1.41, 267),
        ("n3", "n4"): kit_ohms(1.41, 133.5),
        ("n4", "n5"): kit_ohms(1.41, 66.7),
        ("n5", "n6"): kit_ohms(1.41, 66.7, 2),
        ("n6", "tap"): 2 * kit_ohms(1.41, 254),
        ("tap", "tap2"): kit_ohms(1.41, 449),
        ("tap2", "vss"): 2 * kit_ohms(1.41, 2000),
        ("tap", "m1"): kit_ohms(1.41, 225),
        ("m1", "m2"): kit_ohms(1.41, 643),
        ("m2", "m3"): kit_ohms(1.41, 322),
        ("m3", "m4"): kit_ohms(1.41, 161),
        ("m4", "m5"): kit_ohms(1.41, 80.4),
        ("m5", "m6"): kit_ohms(1.41, 40.2),
        ("m6", "g"): 2 * kit_ohms(1.41, 2330),
        ("tap2", "k1"): kit_ohms(1.41, 342),
        ("k1", "k2"): kit_ohms(1.41, 850),
        ("k2", "k3"): kit_ohms(1.41, 425),
        ("k3", "k4"): kit_ohms(1.41, 212.6),
        ("k4", "k5"): kit_ohms(1.41, 106.3),
        ("k5", "k6"): kit_ohms(1.41, 53.2),
        ("k6", "gb"): kit_ohms(1.41, 4390),
    }
    assert ladder.segments.keys() == expected.keys()
    assert [segment[:2] for segment in SEGMENTS] == list(expected)
    for segment, ohms in expected.items():
        assert ladder.segments[segment] == pytest.approx(ohms, rel=1e-12), segment


def test_ratio_n_follows_the_code_table():
    ladder = read_ladder(SMALL)
    segment = ladder.segments
    bottom = segment["tap", "tap2"] + segment["tap2", "vss"]
    fixed = segment["vdd", "n1"] + segment["n6", "tap"] + bottom
    assert (ladder.upper_bottom(), ladder.lower_bottom()) == (segment["tap", "tap2"], segment["tap2", "vss"])
    assert ladder.bottom() == pytest.approx(bottom)
    assert ladder.ratio_n(0) == pytest.approx((fixed + segment["n1", "n2"]) / bottom)
    assert ladder.ratio_n(-16) == pytest.approx(fixed / bottom)
    steps = segment["n2", "n3"] + segment["n3", "n4"] + segment["n4", "n5"] + segment["n5", "n6"]
    assert ladder.ratio_n(15) == pytest.approx((fixed + segment["n1", "n2"] + steps) / bottom)
    assert ladder.ratio_n(-1) == pytest.approx((fixed + steps) / bottom)
    assert ladder.ratio_n(0, released=True) == pytest.approx((fixed - segment["vdd", "n1"] + segment["n1", "n2"]) / bottom)


@pytest.mark.parametrize("code, released, twins", [
    (0, False, [("m2", "m3"), ("m3", "m4"), ("m4", "m5"), ("m5", "m6")]),
    (0, True, [("tap", "m1"), ("m2", "m3"), ("m3", "m4"), ("m4", "m5"), ("m5", "m6")]),
    (-16, False, [("m1", "m2"), ("m2", "m3"), ("m3", "m4"), ("m4", "m5"), ("m5", "m6")]),
    (15, False, []),
    (5, False, [("m2", "m3"), ("m4", "m5")]),
    (-6, True, [("tap", "m1"), ("m1", "m2"), ("m3", "m4"), ("m5", "m6")]),
], ids=["00000", "00000 released", "10000", "01111", "00101", "11010 released"])
def test_supply_branch_follows_the_code_table(code, released, twins):
    ladder = read_ladder(SMALL)
    segment = ladder.segments
    top = ladder.top(code, released)
    bottom = segment["tap", "tap2"] + segment["tap2", "vss"]
    r1 = segment["m6", "g"] + sum(segment[twin] for twin in twins)
    assert ladder.r1(code, released) == pytest.approx(r1, rel=1e-12)
    assert ladder.supply_branch(code, released) == pytest.approx(r1 + top * bottom / (top + bottom), rel=1e-12)


@pytest.mark.parametrize("code, flagged, twins", [
    (0, True, [("tap2", "k1"), ("k2", "k3"), ("k3", "k4"), ("k4", "k5"), ("k5", "k6")]),
    (0, False, [("k2", "k3"), ("k3", "k4"), ("k4", "k5"), ("k5", "k6")]),
    (-16, False, [("k1", "k2"), ("k2", "k3"), ("k3", "k4"), ("k4", "k5"), ("k5", "k6")]),
    (15, True, [("tap2", "k1")]),
    (5, False, [("k2", "k3"), ("k4", "k5")]),
    (-6, True, [("tap2", "k1"), ("k1", "k2"), ("k3", "k4"), ("k5", "k6")]),
], ids=["00000 flagged", "00000", "10000", "01111 flagged", "00101", "11010 flagged"])
def test_flag_branch_follows_the_code_table(code, flagged, twins):
    ladder = read_ladder(SMALL)
    segment = ladder.segments
    assert ladder.r1_flag(code, flagged) == pytest.approx(segment["k6", "gb"] + sum(segment[twin] for twin in twins), rel=1e-12)


BROKEN = [
    ("missing segment", "xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=133.5\n", "", "from n3 to n4 is missing"),
    ("garbled width", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=wide", "w=wide is not a plain number"),
    ("unit suffix", "w=1.41 l=267 ; eight", "w=1.41 l=267u ; eight", "l=267u is not a plain number"),
    ("short line", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.7", "xr2 n4", "cannot read the device line"),
    ("two nodes", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po", "xr2 n4 n5 sky130_fd_pr__res_xhigh_po", "needs three nodes"),
    ("no length", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.7", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41", "has no l="),
    ("parallel", "xr8 n2 n3", "xr8b n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=160\nxr8 n2 n3", "2 parallel branches join n2 and n3"),
    ("junction", "* FIXED PART", "xcap s16 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n* FIXED PART", "node s16 meets 3 device terminals"),
    ("narrow", "xra tap tap2 vss sky130_fd_pr__res_xhigh_po w=1.41", "xra tap tap2 vss sky130_fd_pr__res_xhigh_po w=0.5", "below 0.69 um"),
    ("mult alone", "l=66.7 m=2 mult=2", "l=66.7 mult=2", "mult=2 but m=1"),
    ("no port", "+ m1 m2 m3 m4 m5 m6", "+ m1 m2 m3 m4 m5 m6 n7", None),
    ("missing port", "r2tb n1 n2", "r2tb n2", "has no port n1$"),
    ("no end", ".ends disloc_core\n", "", "not closed by .ends"),
    ("single tap", "tap tap2 g", "tap lo g", "has no port tap2; it still has the port lo of the single-tap divider"),
    ("no flag branch", "+ m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6", "+ m1 m2 m3 m4 m5 m6", "has no port k1, k2, k3, k4, k5, k6$"),
    ("bottom not split", "xra tap tap2 vss", "xra tap b0 vss", "from tap to tap2; the branch ends open at node b0"),
    ("missing twin", "xm3 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=322\n", "", "from m2 to m3 is missing"),
    ("missing r1", "xm6b m6 r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2330\nxm6c r1 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=2330\n", "",
     "from m6 to g is missing"),
    ("open r1", "xm6c r1 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=2330\n", "", "from m6 to g; the branch ends open at node r1"),
    ("missing flag twin", "xk4 k3 k4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=212.6\n", "", "from k3 to k4 is missing"),
    ("missing fh", "xk1 tap2 k1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=342\n", "", "from tap2 to k1 is missing"),
    ("flag branch tapped", "xk6b k6 gb vss", "xk6t k6 kt vss sky130_fd_pr__res_xhigh_po w=1.41 l=10\nxkt kt vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=10\nxk6b k6 kt vss",
     "no simple series chain of sky130_fd_pr__res_xhigh_po from k6 to gb; the branch through node kt meets 3"),
    ("garbled twin", "xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=161", "xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=16l", r"core.spice:33: l=16l is not a plain number"),
    ("other cell only", ".subckt disloc_core", ".subckt disloc_core_old", "holds no subcircuit disloc_core"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_netlist_is_refused(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "core.spice"
    path.write_text(text.replace(old, new, 1))
    if message is None:
        read_ladder(path)
        return
    with pytest.raises(TrimError, match=message):
        read_ladder(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(TrimError, match="does not exist"):
        read_ladder(tmp_path / "absent.spice")


def test_circuit_ladder_is_readable():
    ladder = read_ladder(CORE)
    assert all(ohms > 0 for ohms in ladder.segments.values())
    for ratios in (code_ratios(ladder), vbo_ratios(ladder)):
        values = [ratios[code] for code in range(-16, 16)]
        assert values == sorted(values), "both thresholds must rise with the code"
