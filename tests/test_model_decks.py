import re

import pytest

from disloc_model import bench
from disloc_model.fit import EDGES, FitError

THRESHOLDS = {"vth_rise_v": 3.0, "vth_fall_v": 2.9, "vbo_fall_v": 3.32, "vbo_rise_v": 3.42}
PORTS = bench.CORE_PORTS.split()


def tied(released, flag_released):
    return dict(zip(PORTS, bench.ties(released, flag_released).split()))


def test_ties_follow_the_switches_at_code_00000():
    lockout = tied(0, 0)
    assert lockout["n1"] == "n1" and lockout["m1"] == "tap" and lockout["k1"] == "k1"
    assert [lockout[f"n{index}"] for index in range(2, 7)] == ["n2"] * 5
    assert lockout["m2"] == lockout["m1"] and lockout["k2"] == lockout["k1"]
    assert [lockout[f"m{index}"] for index in range(3, 7)] == ["m3", "m4", "m5", "m6"]

    released = tied(1, 0)
    assert released["n1"] == "vdd" and released["m1"] == "m1" and released["m2"] == "m1"
    assert released["k1"] == "k1"
    assert tied(1, 1)["k1"] == "tap2" and tied(1, 1)["k2"] == "tap2"
    assert tied(0, 1)["k1"] == "k1"  # bod stays high while vok is low


def test_static_decisions_keep_each_tied_core_apart(tmp_path):
    deck = bench.static_decisions(tmp_path / "h", tmp_path / "c", {edge: 2.0 for edge in EDGES}, (2.8, 3.6))
    instances = [line.split() for line in deck.splitlines() if line.startswith("xtied")]
    assert len(instances) == 3
    inner = [set(words[5:-1]) - {"vdd"} for words in instances]
    assert not inner[0] & inner[1] and not inner[1] & inner[2] and not inner[0] & inner[2]
    assert "xsense vdd vss g e1 e2 r2t d vdd disloc_sense" in deck and "xsenseb vdd vss gb e1b e2b r2tb db vdd disloc_sense" in deck
    assert len(re.findall(r"^meas dc m_bo_(rise|fall) when v\(db\d\)", deck, re.M)) == 2
    assert len(re.findall(r"^meas dc m_(rise|fall) when v\(d\d\)", deck, re.M)) == 2


def test_staircase_stays_clear_of_the_thresholds():
    levels = bench.staircase_levels(THRESHOLDS)
    peak = levels.index(max(levels))
    up, down = levels[:peak + 1], levels[peak + 1:]
    assert up == sorted(up) and down == sorted(down, reverse=True)
    assert max(levels) == pytest.approx(4.4) and min(levels) == pytest.approx(0.2)
    for level in up:
        for name in ("vth_rise_v", "vbo_rise_v"):
            assert not THRESHOLDS[name] - 0.015 < level < THRESHOLDS[name] + 0.04
    for level in down:
        for name in ("vth_fall_v", "vbo_fall_v"):
            assert abs(level - THRESHOLDS[name]) >= 0.04 - 1e-9
    for name in ("vth_rise_v", "vbo_rise_v"):
        assert [level for level in up if THRESHOLDS[name] - 0.13 < level < THRESHOLDS[name]] == pytest.approx(
            [THRESHOLDS[name] - below for below in bench.APPROACH])


def test_step_deck_times_each_response_from_its_step(tmp_path):
    deck = bench.step_deck(tmp_path / "h", tmp_path / "c.spice", tmp_path / "top.spice", THRESHOLDS)
    pwl = re.search(r"vsource source 0 pwl\(0 0 10u 0 (.*)\)", deck).group(1).split()
    times = [float(value) for value in pwl[::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    for output, edge in (("vok", "rise"), ("bod", "rise"), ("bod", "fall"), ("vok", "fall")):
        assert f"print response_{output}_{edge}_us" in deck
    assert "xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc" in deck


def test_flag_bench_runs_on_the_given_top(tmp_path):
    deck = bench.bench_deck(bench.FLAG_BENCH, tmp_path / "h", tmp_path / "c.spice", tmp_path / "top.spice")
    assert f".include {tmp_path / 'top.spice'}" in deck and "$ROOT" not in deck
    assert "print vbo_rise_v vbo_fall_v" in deck


def test_keeper_figures_need_the_keeper_to_let_go():
    points = [(0.1 * step, 1e-7 * step) for step in range(10)]
    with pytest.raises(FitError, match="let go"):
        bench.keeper_figures(points)
    peak, half, high = bench.keeper_figures(points + [(1.0, 1e-12), (3.6, 2e-12)])
    assert (peak, half, high) == (pytest.approx(9e-7), 1.0, 2e-12)
