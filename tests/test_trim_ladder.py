from pathlib import Path

import pytest

from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder, resistance
from disloc_trim.procedure import PTAT_SHARE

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
        ("vdd", "n1"): 2 * kit_ohms(1.41, 30),
        ("n1", "n2"): 2 * kit_ohms(1.41, 160),
        ("n2", "n3"): kit_ohms(1.41, 160),
        ("n3", "n4"): kit_ohms(1.41, 80),
        ("n4", "n5"): kit_ohms(1.41, 40),
        ("n5", "n6"): kit_ohms(1.41, 40, 2),
        ("n6", "tap"): 2 * kit_ohms(1.41, 882),
        ("tap", "lo"): kit_ohms(1.41, 400),
        ("lo", "vss"): kit_ohms(1.41, 532),
        ("tap", "m1"): kit_ohms(1.41, 5.5),
        ("m1", "m2"): kit_ohms(1.41, 29),
        ("m2", "m3"): kit_ohms(1.41, 14.5),
        ("m3", "m4"): kit_ohms(1.41, 7.3),
        ("m4", "m5"): kit_ohms(1.41, 3.7),
        ("m5", "m6"): kit_ohms(1.41, 1.9),
        ("m6", "g"): kit_ohms(1.41, 5000),
    }
    assert ladder.segments.keys() == expected.keys()
    for segment, ohms in expected.items():
        assert ladder.segments[segment] == pytest.approx(ohms, rel=1e-12), segment


def test_ratio_n_follows_the_code_table():
    ladder = read_ladder(SMALL)
    segment = ladder.segments
    bottom = segment["tap", "lo"] + segment["lo", "vss"]
    fixed = segment["vdd", "n1"] + segment["n6", "tap"] + bottom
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
    bottom = segment["tap", "lo"] + segment["lo", "vss"]
    expected = segment["m6", "g"] + sum(segment[twin] for twin in twins) + top * bottom / (top + bottom)
    assert ladder.supply_branch(code, released) == pytest.approx(expected, rel=1e-12)


BROKEN = [
    ("missing segment", "xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=80\n", "", "from n3 to n4 is missing"),
    ("garbled width", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=wide", "w=wide is not a plain number"),
    ("unit suffix", "w=1.41 l=160 ; eight", "w=1.41 l=160u ; eight", "l=160u is not a plain number"),
    ("short line", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40", "xr2 n4", "cannot read the device line"),
    ("two nodes", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po", "xr2 n4 n5 sky130_fd_pr__res_xhigh_po", "needs three nodes"),
    ("no length", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41", "has no l="),
    ("parallel", "xr8 n2 n3", "xr8b n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=160\nxr8 n2 n3", "2 parallel branches join n2 and n3"),
    ("junction", "* FIXED PART", "xcap s16 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n* FIXED PART", "node s16 meets 3 device terminals"),
    ("narrow", "xrb1 tap lo vss sky130_fd_pr__res_xhigh_po w=1.41", "xrb1 tap lo vss sky130_fd_pr__res_xhigh_po w=0.5", "below 0.69 um"),
    ("mult alone", "l=40 m=2 mult=2", "l=40 mult=2", "mult=2 but m=1"),
    ("no port", "+ m1 m2 m3 m4 m5 m6", "+ m1 m2 m3 m4 m5 m6 n7", None),
    ("missing port", "r2t n1 n2", "r2t n2", "has no port n1"),
    ("no end", ".ends disloc_core\n", "", "not closed by .ends"),
    ("no lo port", "tap lo g e1", "tap g e1", "has no port lo"),
    ("bottom not split", "xrb2 lo vss vss", "xrb2 b1 vss vss", "from lo to vss is missing"),
    ("missing twin", "xm3 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5\n", "", "from m2 to m3 is missing"),
    ("missing r1", "xm6b m6 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=5000\n", "", "from m6 to g is missing"),
    ("garbled twin", "xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.3", "xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.3O", r"core.spice:32: l=7.3o is not a plain number"),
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
    ratios = [ladder.ratios(PTAT_SHARE)[code] for code in range(-16, 16)]
    assert ratios == sorted(ratios), "the threshold must rise with the code"
