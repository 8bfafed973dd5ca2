import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from disloc_trim.ladder import resistance
from disloc_trim.spice import INIT_LINES, kit_header

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.slow


@pytest.fixture(autouse=True)
def tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def test_resistance_matches_ngspice(tmp_path):
    sizes = [(1.41, 10, 1), (1.41, 120.5, 1), (0.69, 100.5, 1), (5.0, 50, 1), (1.41, 40, 2)]
    lines = ["* res_xhigh_po against the trim model", kit_header(mismatch=False)]
    for index, (width, length, copies) in enumerate(sizes):
        lines += [f"i{index} 0 r{index} dc 1u", f"x{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po w={width} l={length} m={copies}"]
    lines += [".control", "op", *(f"print v(r{index})" for index in range(len(sizes))), ".endc", ".end"]
    (tmp_path / "resistors.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")

    done = subprocess.run(["ngspice", "-b", "resistors.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"})
    volts = {int(index): float(value) for index, value in re.findall(r"(?m)^v\(r(\d+)\) = (\S+)", done.stdout)}
    assert len(volts) == len(sizes), done.stdout + done.stderr
    for index, size in enumerate(sizes):
        assert volts[index] / 1e-6 == pytest.approx(resistance(*size), rel=2e-3), size


def measure(seed, folder):
    return subprocess.Popen([sys.executable, "-m", "disloc_trim", "measure", "--seed", str(seed), "--dir", str(folder)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_same_seed_same_draw(tmp_path):
    # Two ngspice processes at a time at most.
    outputs = []
    for pair in ((1, 1), (2,)):
        runs = [measure(seed, tmp_path / f"run{len(outputs) + index}") for index, seed in enumerate(pair)]
        for run in runs:
            stdout, stderr = run.communicate()
            assert run.returncode == 0, stderr
            outputs.append(dict(re.findall(r"(?m)^(vth_untrimmed_v|vbo_untrimmed_v) = (\S+)$", stdout)) | {"all": stdout})

    assert outputs[0]["all"] == outputs[1]["all"]
    for name in ("vth_untrimmed_v", "vbo_untrimmed_v"):
        first, other = float(outputs[0][name]), float(outputs[2][name])
        assert abs(first - other) > 1e-4, f"another seed must draw another mismatch ({name})"
