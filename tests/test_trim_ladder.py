from pathlib import Path

import pytest

from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder, resistance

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
        ("tap", "vss"): 2 * kit_ohms(1.41, 466),
    }
    assert ladder.segments.keys() == expected.keys()
    for segment, ohms in expected.items():
        assert ladder.segments[segment] == pytest.approx(ohms, rel=1e-12), segment


def test_ratio_n_follows_the_code_table():
    ladder = read_ladder(SMALL)
    segment = ladder.segments
    fixed = segment["vdd", "n1"] + segment["n6", "tap"] + segment["tap", "vss"]
    bottom = segment["tap", "vss"]
    assert ladder.ratio_n(0) == pytest.approx((fixed + segment["n1", "n2"]) / bottom)
    assert ladder.ratio_n(-16) == pytest.approx(fixed / bottom)
    steps = segment["n2", "n3"] + segment["n3", "n4"] + segment["n4", "n5"] + segment["n5", "n6"]
    assert ladder.ratio_n(15) == pytest.approx((fixed + segment["n1", "n2"] + steps) / bottom)
    assert ladder.ratio_n(-1) == pytest.approx((fixed + steps) / bottom)
    assert ladder.ratios()[0] == 1.0


BROKEN = [
    ("missing segment", "xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=80\n", "", "from n3 to n4 is missing"),
    ("garbled width", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41", "xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=wide", "w=wide is not a plain number"),
    ("unit suffix", "w=1.41 l=160 ; eight", "w=1.41 l=160u ; eight", "l=160u is not a plain number"),
    ("short line", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40", "xr2 n4", "cannot read the device line"),
    ("two nodes", "xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po", "xr2 n4 n5 sky130_fd_pr__res_xhigh_po", "needs three nodes"),
    ("no length", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40", "xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41", "has no l="),
    ("parallel", "xr8 n2 n3", "xr8b n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=160\nxr8 n2 n3", "2 parallel branches join n2 and n3"),
    ("junction", "* FIXED PART", "xcap s16 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n* FIXED PART", "node s16 meets 3 device terminals"),
    ("narrow", "xrb1 tap b1 vss sky130_fd_pr__res_xhigh_po w=1.41", "xrb1 tap b1 vss sky130_fd_pr__res_xhigh_po w=0.5", "below 0.69 um"),
    ("mult alone", "l=40 m=2 mult=2", "l=40 mult=2", "mult=2 but m=1"),
    ("no port", "+ m1 m2 m3 m4 m5 m6", "+ m1 m2 m3 m4 m5 m6 n7", None),
    ("missing port", "r2t n1 n2", "r2t n2", "has no port n1"),
    ("no end", ".ends disloc_core\n", "", "not closed by .ends"),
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
    ratios = [ladder.ratios()[code] for code in range(-16, 16)]
    assert ratios == sorted(ratios), "the threshold must rise with the code"
