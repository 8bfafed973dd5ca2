import math
import os
import subprocess
import sys

import pytest

from disloc_model.fit import TOP_SEGMENTS, TWIN_SEGMENTS, FitError, Parameters, emission, figures, offsets, slope, thermal_voltage

RESISTORS = {**{name: 100e3 for name in TOP_SEGMENTS}, **{name: 60e3 for name in TWIN_SEGMENTS}, "r_bot": 4e6, "r_2": 500e3}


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


def test_threshold_equation_at_code_00000():
    parameters = Parameters(1.3, -3.5e-3, 1.0, 27.0, RESISTORS, 0.0, 0.0, 2.0)
    top = RESISTORS["r_h"] + RESISTORS["r_s4"] + RESISTORS["r_t"]
    assert parameters.ratio_n() == pytest.approx((top + 4e6) / 4e6)
    assert parameters.ratio_n(released=True) == pytest.approx((top - 100e3 + 4e6) / 4e6)
    branch = 4 * 60e3 + RESISTORS["r_1"] + top * 4e6 / (top + 4e6)
    assert parameters.ratio_k() == pytest.approx(branch / 500e3)
    bracket = 1.3 - 3.5e-3 * 58 + branch / 500e3 * thermal_voltage(85.0) * math.log(8)
    assert parameters.bracket(85.0) == pytest.approx(bracket)


def test_offsets_carry_their_sign():
    rise, fall = offsets(3.010, 2.880, 1.26, 1.22, 2.38, 2.37)
    assert rise == pytest.approx(3.010 - 1.26 * 2.38)
    assert fall == pytest.approx(2.880 - 1.22 * 2.37)
    assert offsets(2.880, 3.010, 1.22, 1.26, 2.37, 2.38) == (fall, rise)


def test_model_card_lists_every_parameter():
    card = Parameters(1.3, -3.5e-3, 1.0, 27.0, RESISTORS, 0.01, -0.002, 2.0).model_card()
    assert card.startswith(".model dislocmodel disloc ")
    for name in [*RESISTORS, "vf", "dvf_dt", "nf", "tnom", "v_off_rise", "v_off_fall", "v_hold"]:
        assert f" {name}=" in card
    assert "v_off_fall=-0.002" in card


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
