import os
import subprocess
import sys

import pytest

from disloc_model import bench, sweep
from disloc_model.fit import FitError


def test_code_pins_follow_the_pattern():
    lines = bench.code_pins(-16).split("\n")
    assert "rtrim4 trim4 vdd 1k" in lines
    assert [line for line in lines if line.startswith("rtrim") and line.endswith("vdd 1k")] == ["rtrim4 trim4 vdd 1k"]
    assert "cload vok vss 1p" in lines and "cbod bod vss 1p" in lines
    assert "rtrim0 trim0 vdd 1k" in bench.code_pins(15).split("\n")
    assert "rtrim4 trim4 vss 1k" in bench.code_pins(15).split("\n")


def test_code_pins_refuse_a_code_outside_the_range():
    with pytest.raises(ValueError):
        bench.code_pins(16)


def test_triangle_deck_sets_code_and_temperature(tmp_path):
    deck = sweep.triangle_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "top.spice", 5, 85.0)
    assert "benches/code00000.sp" not in deck
    assert "rtrim0 trim0 vdd 1k" in deck and "rtrim2 trim2 vdd 1k" in deck and "rtrim1 trim1 vss 1k" in deck
    assert ".control\noption temp=85" in deck


def test_triangle_deck_refuses_a_threshold_deck_without_the_code_include(tmp_path, monkeypatch):
    changed = tmp_path / "threshold.sp"
    changed.write_text(open(bench.THRESHOLD).read().replace(".include $ROOT/benches/code00000.sp", ""))
    monkeypatch.setattr(bench, "THRESHOLD", str(changed))
    with pytest.raises(FitError, match="code00000"):
        sweep.triangle_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "top.spice", 0, 27.0)


def test_sweep_names_a_missing_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "disloc_model", "sweep", "codes"], capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr


def test_sweep_refuses_an_unknown_kind():
    done = subprocess.run([sys.executable, "-m", "disloc_model", "sweep", "voltage"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "temperature|codes" in done.stderr
