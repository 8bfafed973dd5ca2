import math
from pathlib import Path

import pytest

from disloc_trim.crossing import crossing, highest, read_waveform
from disloc_trim.errors import TrimError, WindowMissed

RATE = 2.0  # V/s
STEP = 1e-4  # s


def ramp(start, stop, output):
    """A supply ramp from start to stop at RATE, either way, with the output at output(vdd)."""
    count = int(round(abs(stop - start) / RATE / STEP)) + 1
    sign = 1 if stop > start else -1
    time = [index * STEP for index in range(count)]
    vdd = [start + sign * RATE * instant for instant in time]
    return time, vdd, [output(supply) for supply in vdd]


def smooth_edge(edge, width=0.005):
    return lambda vdd: vdd / (1 + math.exp(-(vdd - edge) / width))


def test_known_edge_is_found():
    assert crossing(*ramp(2.8, 3.1, smooth_edge(2.9137))) == pytest.approx(2.9137, abs=2e-5)


def test_known_edge_with_coarse_samples():
    # vok - vdd/2 is linear in time here, so interpolation between two samples is exact.
    time, vdd = [0.0, 1.0, 2.0], [2.9, 3.0, 3.1]
    vok = [supply / 2 + 0.8 * (supply - 2.975) for supply in vdd]
    assert crossing(time, vdd, vok) == pytest.approx(2.975, abs=1e-12)


def test_threshold_is_half_supply():
    # Against vdd the sigmoid would never cross, and against vdd/4 it would cross 5.5 mV early.
    found = crossing(*ramp(2.8, 3.1, smooth_edge(3.0, width=0.005)))
    assert found == pytest.approx(3.0, abs=2e-5)


def test_first_rising_edge_wins_over_a_later_falling_one():
    def pulse(vdd):
        return vdd if 2.90 <= vdd < 3.00 or vdd >= 3.10 else 0.0
    assert crossing(*ramp(2.8, 3.2, pulse)) == pytest.approx(2.90, abs=2 * RATE * STEP)


def test_falling_edge_alone_is_no_threshold():
    time, vdd, vok = ramp(2.8, 3.2, lambda vdd: 0.0 if vdd >= 2.95 else vdd)
    with pytest.raises(WindowMissed, match="already high") as caught:
        crossing(time, vdd, vok)
    assert caught.value.early


def test_edge_before_the_window_is_ignored_when_vok_is_low_again():
    def glitch(vdd):
        return vdd if 2.82 <= vdd < 2.84 else (vdd if vdd >= 3.05 else 0.0)
    time, vdd, vok = ramp(2.8, 3.2, glitch)
    assert crossing(time, vdd, vok, after=(2.9 - 2.8) / RATE) == pytest.approx(3.05, abs=2 * RATE * STEP)


def test_edge_before_the_window_is_early():
    time, vdd, vok = ramp(2.8, 3.2, lambda vdd: vdd if vdd >= 2.85 else 0.0)
    with pytest.raises(WindowMissed) as caught:
        crossing(time, vdd, vok, after=(2.9 - 2.8) / RATE)
    assert caught.value.early


def test_no_edge_is_late():
    with pytest.raises(WindowMissed, match="never rose") as caught:
        crossing(*ramp(2.8, 3.2, lambda vdd: 0.0))
    assert not caught.value.early


def test_unequal_lengths_are_refused():
    with pytest.raises(TrimError, match="vok differ in length"):
        crossing([0, 1], [2.9, 3.0], [0.0])


# FLAG EDGES
def assertion(edge, width=0.005):
    """bod on a falling supply: low above the edge, at the supply below it."""
    return lambda vdd: vdd / (1 + math.exp((vdd - edge) / width))


def test_assertion_on_a_falling_supply():
    assert crossing(*ramp(3.45, 3.15, assertion(3.3021)), name="bod") == pytest.approx(3.3021, abs=2e-5)


def test_release_on_a_rising_supply():
    found = crossing(*ramp(3.3, 3.5, assertion(3.3944)), rises=False, name="bod")
    assert found == pytest.approx(3.3944, abs=2e-5)


def test_assertion_before_the_window_is_early():
    time, vdd, bod = ramp(3.45, 3.15, assertion(3.5))
    with pytest.raises(WindowMissed, match="bod was already high") as caught:
        crossing(time, vdd, bod, name="bod")
    assert caught.value.early


def test_release_before_the_window_is_early():
    time, vdd, bod = ramp(3.3, 3.5, assertion(3.25))
    with pytest.raises(WindowMissed, match="bod was already low") as caught:
        crossing(time, vdd, bod, rises=False, name="bod")
    assert caught.value.early


def test_no_assertion_is_late():
    with pytest.raises(WindowMissed, match="bod never rose through vdd/2 up to the window's end at 3.1500 V") as caught:
        crossing(*ramp(3.45, 3.15, lambda vdd: 0.0), name="bod")
    assert not caught.value.early


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_waveform_is_read(tmp_path):
    path = write(tmp_path, " time v(vdd) v(vok) v(bod)\n 0.0 2.9 0.0 2.9\n 1e-4 2.9002 1e-3 2.9002\n")
    assert read_waveform(path) == ([0.0, 1e-4], [2.9, 2.9002], [0.0, 1e-3], [2.9, 2.9002])


@pytest.mark.parametrize("text, message", [
    ("", "expected the columns"),
    (" time v(vok) v(vdd) v(bod)\n 0 0 0 0\n 1 1 1 1\n", "expected the columns"),
    (" time v(vdd) v(vok)\n 0 2.9 0\n 1 2.9 0\n", "expected the columns"),
    (" time v(vdd) v(vok) v(bod)\n 0 2.9 0 2.9\n 1 2.9 0\n", "cannot read"),
    (" time v(vdd) v(vok) v(bod)\n 0 2.9 0 2.9\n 1 2.9 abc 2.9\n", "cannot read"),
    (" time v(vdd) v(vok) v(bod)\n 0 2.9 0 2.9\n 1 nan 0 2.9\n", "cannot read"),
    (" time v(vdd) v(vok) v(bod)\n 1 2.9 0 2.9\n 0 2.9 0 2.9\n", "time runs backwards"),
    (" time v(vdd) v(vok) v(bod)\n 0 2.9 0 2.9\n", "fewer than two"),
], ids=["empty", "columns swapped", "no bod", "short row", "text", "nan", "backwards", "one point"])
def test_garbled_waveform_is_refused(tmp_path, text, message):
    with pytest.raises(TrimError, match=message):
        read_waveform(write(tmp_path, text))


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(TrimError, match="wrote no waveform"):
        read_waveform(Path(tmp_path / "absent.txt"))


def power_up(rise, level, output, hold=1e-3, step=1e-6):
    count = int(round((rise + hold) / step)) + 1
    time = [index * step for index in range(count)]
    vdd = [level * min(1.0, instant / rise) for instant in time]
    return time, vdd, [output(instant, supply) for instant, supply in zip(time, vdd)]


def test_highest_output_after_the_start():
    time, vdd, vok = power_up(10e-6, 2.98, lambda instant, supply: supply if 80e-6 <= instant < 120e-6 else 0.0)
    assert highest(time, vdd, vok, 1.2, 1.01e-3) == pytest.approx(2.98)


def test_highest_ignores_what_comes_before_the_start():
    time, vdd, vok = power_up(10e-6, 2.98, lambda instant, supply: 0.9 if supply < 1.0 else 0.05 * supply)
    assert highest(time, vdd, vok, 1.2, 1.01e-3) == pytest.approx(0.05 * 2.98)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_highest_whatever_the_order(first, second):
    time, vdd, vok = power_up(10e-6, 2.9, lambda instant, supply: first if 0.2e-3 <= instant < 0.3e-3 else second if 0.6e-3 <= instant < 0.7e-3 else 0.0)
    assert highest(time, vdd, vok, 1.2, 1.01e-3) == pytest.approx(0.3)


def test_highest_needs_the_start_level():
    time, vdd, vok = power_up(10e-6, 1.1, lambda instant, supply: 0.0)
    with pytest.raises(TrimError, match="the supply never reached 1.2 V, so vok has no window"):
        highest(time, vdd, vok, 1.2, 1.01e-3)


def test_highest_needs_the_whole_hold():
    time, vdd, vok = power_up(10e-6, 2.9, lambda instant, supply: 0.0, hold=0.5e-3)
    with pytest.raises(TrimError, match="the waveform ends before 0.00101 s"):
        highest(time, vdd, vok, 1.2, 1.01e-3)


def test_highest_refuses_unequal_lengths():
    time, vdd, vok = power_up(10e-6, 2.9, lambda instant, supply: 0.0)
    with pytest.raises(TrimError, match="time, vdd and bod differ in length"):
        highest(time, vdd, vok[:-1], 1.2, 1.01e-3, name="bod")
