import dataclasses
import math
import os
import subprocess
import sys

import pytest

from disloc_model.fit import (EDGES, FLAG_SEGMENTS, RESISTORS, SUPPLY_SHAPE, SUPPLY_TERMS, TOP_SEGMENTS, TWIN_SEGMENTS, FitError,
                              Parameters, diode_branch, emission, figures, fit_keeper, fit_supply_terms, keeper_current,
                              least_squares, offsets, slope, thermal_voltage)
from disloc_trim.codes import CODES, bits

VALUES = {
    "r_h": 276e3, "r_s4": 788e3, "r_s3": 394e3, "r_s2": 197e3, "r_s1": 98.6e3, "r_s0": 49.3e3, "r_t": 752e3,
    "r_a": 689e3, "r_b": 5.81e6,
    "r_th": 331e3, "r_t4": 947e3, "r_t3": 473e3, "r_t2": 237e3, "r_t1": 118e3, "r_t0": 59.2e3, "r_1": 6.90e6,
    "r_fh": 535e3, "r_u4": 1.26e6, "r_u3": 629e3, "r_u2": 314e3, "r_u1": 157e3, "r_u0": 78.7e3, "r_1b": 6.46e6,
    "r_2": 553e3, "r_2b": 553e3,
}
OFFSETS = {"v_off_rise": 0.007, "v_off_fall": -0.004, "v_off_bo_fall": -0.008, "v_off_bo_rise": 0.004}


def parameters(**changes):
    return dataclasses.replace(Parameters(1.344, -3.47e-3, 1.015, 3.1, 27.0, VALUES, OFFSETS, 2.0), **changes)


def solved_branch(drive, resistance, crossing, log_slope):
    """I R + log_slope ln(I/I_c) = drive by bisection."""
    low, high = 1e-15, 10 * abs(drive) / resistance + crossing
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if middle * resistance + log_slope * math.log(middle / crossing) < drive else (low, middle)
    return 0.5 * (low + high)


# SMALL FUNCTIONS

def test_emission_inverts_the_ptat_drop():
    drop = 1.02 * thermal_voltage(27.0) * math.log(8)
    assert emission(drop / 550e3, 550e3, 27.0) == pytest.approx(1.02, rel=1e-9)
    assert emission(2 * drop / 550e3, 550e3, 27.0) == pytest.approx(2.04, rel=1e-9)
    assert emission(drop / 550e3, 550e3, 85.0) == pytest.approx(1.02 * 300.15 / 358.15, rel=1e-9)


@pytest.mark.parametrize("current, r2", [(0.0, 550e3), (-1e-7, 550e3), (1e-7, 0.0)])
def test_emission_refuses_nonpositive_inputs(current, r2):
    with pytest.raises(FitError):
        emission(current, r2, 27.0)


def test_slope_of_falling_line_in_either_order():
    temperatures, volts = [0.0, 27.0, 85.0], [1.4377, 1.4377 - 27 * 3.47e-3, 1.4377 - 85 * 3.47e-3]
    assert slope(temperatures, volts) == pytest.approx(-3.47e-3, rel=1e-9)
    assert slope(temperatures[::-1], volts[::-1]) == pytest.approx(-3.47e-3, rel=1e-9)


@pytest.mark.parametrize("xs, ys", [([27.0], [1.3]), ([0.0, 27.0], [1.3]), ([27.0, 27.0], [1.3, 1.2])])
def test_slope_needs_two_distinct_points(xs, ys):
    with pytest.raises(FitError):
        slope(xs, ys)


def test_least_squares_recovers_exact_coefficients():
    rows = [(x, x * x, 1e-9 * x ** 3) for x in (0.5, 1.0, 1.5, 2.0, 3.0)]
    targets = [2.0 * a - 0.5 * b + 3e8 * c for a, b, c in rows]
    assert least_squares(rows, targets) == pytest.approx([2.0, -0.5, 3e8], rel=1e-6)


def test_least_squares_refuses_a_dependent_basis():
    with pytest.raises(FitError, match="not independent"):
        least_squares([(x, 2 * x) for x in (1.0, 2.0, 3.0)], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("ratio", [0.6, 1.0, 1.4])
def test_diode_branch_solves_the_log_diode(ratio):
    crossing, resistance, log_slope = 100e-9, 10e6, 0.08
    current = ratio * crossing
    drive = current * resistance + log_slope * math.log(ratio)
    assert diode_branch(drive, resistance, crossing, log_slope) == pytest.approx(solved_branch(drive, resistance, crossing, log_slope), rel=2e-3)


# EQUATIONS

def test_divider_resistances_match_a_nodal_solution():
    net = parameters().network()
    total, top, r_a, r_b = net.total, net.top, net.r_a, net.r_b

    def taps(load, load_flag):
        # Nodal equations at tap and tap2 with vdd grounded and the loads drawn from them
        g11, g12, g22 = 1 / top + 1 / r_a, -1 / r_a, 1 / r_a + 1 / r_b
        rhs = (-load, -load_flag)
        determinant = g11 * g22 - g12 * g12
        return ((rhs[0] * g22 - g12 * rhs[1]) / determinant, (g11 * rhs[1] - g12 * rhs[0]) / determinant)

    assert -taps(1.0, 0.0)[0] == pytest.approx(net.thevenin)
    assert -taps(0.0, 1.0)[1] == pytest.approx(net.thevenin_flag)
    assert -taps(0.0, 1.0)[0] == pytest.approx(net.mutual)
    assert -taps(1.0, 0.0)[1] == pytest.approx(net.mutual)
    assert net.thevenin == pytest.approx(top * (r_a + r_b) / total)


def test_rising_threshold_equation_at_code_00000():
    model = parameters()
    net = model.network()
    top = VALUES["r_h"] + VALUES["r_s4"] + VALUES["r_t"]
    assert net.top == pytest.approx(top)
    assert net.branch == pytest.approx(VALUES["r_1"] + sum(VALUES[name] for name in ("r_t3", "r_t2", "r_t1", "r_t0")))
    assert net.flag_branch == pytest.approx(VALUES["r_1b"] + VALUES["r_fh"] + sum(VALUES[name] for name in ("r_u3", "r_u2", "r_u1", "r_u0")))

    supply, celsius = 3.0, 27.0
    vf, crossing = model.vf_at(celsius), model.crossing(celsius)
    bottom = VALUES["r_a"] + VALUES["r_b"]
    n = (top + bottom) / bottom
    thevenin = top * bottom / (top + bottom)
    bracket = vf + (net.branch + thevenin) / VALUES["r_2"] * model.nf * thermal_voltage(celsius) * math.log(8)
    flag_current = solved_branch(supply * VALUES["r_b"] / net.total - net.mutual * crossing - vf,
                                 net.flag_branch + net.thevenin_flag, model.crossing(celsius, True), model.log_slope(celsius))
    expected = n * bracket + flag_current * top * VALUES["r_b"] / bottom
    assert model.main_level(supply, celsius) == pytest.approx(expected, abs=2e-5)


def test_flag_level_equation_released():
    model = parameters()
    net = model.network(released=1.0, flag_released=1.0)
    assert net.top == pytest.approx(VALUES["r_s4"] + VALUES["r_t"])
    assert net.flag_branch == pytest.approx(VALUES["r_1b"] + sum(VALUES[name] for name in ("r_u3", "r_u2", "r_u1", "r_u0")))

    supply, celsius = 3.3, 85.0
    vf, crossing_flag = model.vf_at(celsius), model.crossing(celsius, True)
    n2 = net.total / VALUES["r_b"]
    thevenin_flag = (net.top + VALUES["r_a"]) * VALUES["r_b"] / net.total
    main_current = solved_branch(supply * net.bottom / net.total - net.mutual * crossing_flag - vf, net.branch + net.thevenin,
                                 model.crossing(celsius), model.log_slope(celsius))
    expected = n2 * (vf + crossing_flag * (net.flag_branch + thevenin_flag)) + main_current * net.top
    assert model.flag_level(supply, celsius) == pytest.approx(expected, abs=2e-5)


@pytest.mark.parametrize("code", list(CODES))
def test_each_twin_is_in_exactly_when_its_top_segment_is_out(code):
    net = parameters().network(code, released=1.0, flag_released=1.0)
    tops = [name for name, bit, level in zip(TOP_SEGMENTS[1:6], (4, 3, 2, 1, 0), bits(code))
            if (level == 0 if bit == 4 else level == 1)]
    twins = [twin for name, twin in zip(TOP_SEGMENTS[1:6], TWIN_SEGMENTS[1:6]) if name not in tops]
    flags = [flag for name, flag in zip(TOP_SEGMENTS[1:6], FLAG_SEGMENTS[1:6]) if name not in tops]
    assert net.top == pytest.approx(sum(VALUES[name] for name in tops) + VALUES["r_t"])
    assert net.branch == pytest.approx(sum(VALUES[name] for name in twins) + VALUES["r_1"] + VALUES["r_th"])
    assert net.flag_branch == pytest.approx(sum(VALUES[name] for name in flags) + VALUES["r_1b"])


def test_hysteresis_segments_follow_both_outputs():
    r = VALUES
    lockout, released = parameters().network(), parameters().network(released=1.0)
    assert lockout.top - released.top == pytest.approx(r["r_h"])
    assert released.branch - lockout.branch == pytest.approx(r["r_th"])
    # fh is in whenever bod is high, that is unless both paths are released
    assert released.flag_branch - parameters().network(released=1.0, flag_released=1.0).flag_branch == pytest.approx(r["r_fh"])
    assert parameters().network(flag_released=1.0).flag_branch == pytest.approx(lockout.flag_branch)


def test_thresholds_settle_on_their_own_level():
    model = parameters()
    for edge in EDGES:
        threshold = model.threshold(edge, 27.0)
        assert model.level(edge, threshold, 27.0) + OFFSETS[f"v_off_{edge}"] == pytest.approx(threshold, abs=1e-8)
    assert model.threshold("rise", 27.0) > model.threshold("fall", 27.0)
    assert model.threshold("bo_rise", 27.0) > model.threshold("bo_fall", 27.0) > model.threshold("rise", 27.0)


def test_offsets_are_the_static_supply_less_the_level():
    model = parameters(offsets={})
    found = offsets(model, {"rise": 3.01, "bo_fall": 3.30}, 27.0)
    assert found["v_off_rise"] == pytest.approx(3.01 - model.level("rise", 3.01, 27.0))
    assert found["v_off_bo_fall"] == pytest.approx(3.30 - model.level("bo_fall", 3.30, 27.0))
    assert set(found) == {"v_off_rise", "v_off_bo_fall"}


# SUPPLY CURRENT AND PINS

def test_supply_current_of_the_divider_alone_at_low_supply():
    model = parameters()
    net = model.network()
    assert model.supply_current(0.5, 27.0) == pytest.approx(0.5 / net.total, rel=1e-3)


def test_supply_terms_are_recovered_from_their_own_staircase():
    shape = {"iq_lead": 0.05, "iq_spread": 0.02, "iq_lead_b": 0.07, "iq_spread_b": 0.03}
    terms = {"iq_main": 4.0, "iq_main_lock": 0.3, "iq_flag": 2.0, "iq_flag_lock": 0.5, "g_iq": 2e-11, "iq_stage": 120e-9, "iq_stage_b": 90e-9}
    truth = parameters(others=terms | shape)
    rise, bo_rise = truth.threshold("rise", 27.0), truth.threshold("bo_rise", 27.0)
    points = [(level, 0.0, 0.0) for level in (1.0, 1.6, 2.0, 2.4, 2.8, rise - 0.12, rise - 0.08, rise - 0.05, rise - 0.02)]
    points += [(level, 1.0, 0.0) for level in (3.05, 3.2, bo_rise - 0.12, bo_rise - 0.08, bo_rise - 0.05, bo_rise - 0.02)]
    points += [(level, 1.0, 1.0) for level in (3.5, 3.8, 4.1, 4.4)]
    staircase = [(level, released, flag, truth.supply_current(level, 27.0, 0, released, flag)) for level, released, flag in points]
    found = fit_supply_terms(parameters(), 27.0, staircase)
    assert {name: found[name] for name in SUPPLY_SHAPE} == pytest.approx(shape)
    assert {name: found[name] for name in SUPPLY_TERMS} == pytest.approx(terms, rel=1e-4)


def test_keeper_fit_reproduces_a_pin_sweep():
    truth = {"k_keep": 3.2e-6, "v_keep": 1.84, "g_pin": 2e-12, "pin_trip": 0.47, "pin_width": 0.04}
    supply = 3.6
    sweep = [(supply * step / 720, keeper_current(supply * step / 720, supply, truth)) for step in range(721)]
    found = fit_keeper(sweep, supply)
    assert found["k_keep"] == pytest.approx(truth["k_keep"], rel=1e-3)
    assert found["v_keep"] == pytest.approx(truth["v_keep"], abs=1e-3)
    assert found["g_pin"] == pytest.approx(truth["g_pin"], rel=1e-3)
    peak = max(current for _, current in sweep)
    assert max(abs(keeper_current(pin, supply, found) - current) for pin, current in sweep) < 0.05 * peak


def test_keeper_fit_needs_a_keeper():
    with pytest.raises(FitError, match="no keeper current"):
        fit_keeper([(0.036 * step, 1e-12 * step) for step in range(101)], 3.6)


# CARD AND OUTPUT

def test_model_card_lists_every_parameter():
    card = parameters(others={"tau_rise": 4.6e-5, "k_keep": 3e-6}).model_card()
    assert card.startswith(".model dislocmodel disloc ")
    for name in [*RESISTORS, *OFFSETS, "vf", "dvf_dt", "nf", "mf", "tnom", "v_hold", "tau_rise", "k_keep"]:
        assert f" {name}=" in card
    assert "v_off_fall=-0.004" in card


def test_model_card_names_exist_in_the_verilog_a():
    source = open("model/disloc.va").read()
    card = parameters(others=dict.fromkeys([*SUPPLY_TERMS, *SUPPLY_SHAPE, "tau_rise", "tau_fall", "tau_bo_rise", "tau_bo_fall",
                                            "k_keep", "v_keep", "g_pin", "pin_trip", "pin_width"], 1.0))
    for name in card.model_card().split()[3:]:
        assert f"parameter real {name.split('=')[0]} " in source


def test_figures_reads_named_lines_once():
    text = "Note: something\nvf_0 = 1.344443e+00\nic_0 = 9.87e-08\nother = 3\n"
    assert figures(text, ["vf_0", "ic_0"]) == {"vf_0": 1.344443, "ic_0": 9.87e-08}


@pytest.mark.parametrize("text, message", [
    ("vf_0 = 1.3\n", "printed no ic_0"),
    ("vf_0 = 1.3\nvf_0 = 1.4\nic_0 = 1e-7\n", "printed twice"),
    ("vf_0 = 1.3\nic_0 = nan\n", "not finite"),
    ("vf_0 = 1.3\nic_0 = 1e-7x\n", "not a number"),
])
def test_figures_refuses_garbled_output(text, message):
    with pytest.raises(FitError, match=message):
        figures(text, ["vf_0", "ic_0"])


def test_bench_needs_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "disloc_model", "bench"], capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    done = subprocess.run([sys.executable, "-m", "disloc_model"], capture_output=True, text=True, env=environment)
    assert done.returncode == 2 and "usage" in done.stderr
