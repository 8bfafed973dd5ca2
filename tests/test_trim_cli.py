import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from disloc_trim.codes import CODES
from disloc_trim.ladder import read_ladder
from disloc_trim.procedure import PTAT_SHARE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim"
SMALL = CASES / "ladder_small.spice"
FIGURES = ["vth_untrimmed_v", "error_before_mv", "trim_code", "error_after_mv", *["vth_trimmed_v"] * 3, "drift_mv",
           *["vth_code_m16_v"] * 3, "drift_code_m16_mv", *["vth_code_p15_v"] * 3, "drift_code_p15_mv"]


def trim(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_"))}
    return subprocess.run([sys.executable, "-m", "disloc_trim", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=environment | (env or {}))


def figures(stdout):
    rows = [re.fullmatch(r"(\w+) = (\S+)", line) for line in stdout.splitlines()]
    assert all(rows), stdout
    return [(row[1], float(row[2])) for row in rows]


@pytest.fixture
def signoff(tmp_path):
    """SIGNOFF_* variables for a bench run, and ngspice replaced by tests/cases/trim/fake_ngspice.py."""
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin/ngspice"
    fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "work").mkdir()
    return {
        "PATH": f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "work"),
    }


def bench(env, *extra):
    return trim("bench", "--core", SMALL, "--top", CASES / "top_small.spice", *extra, env=env)


def fake_threshold(vth0, code, temp, step=0.0065, tempco=0.0, jump=0.0):
    return vth0 * (1 + step * code) * (1 + tempco * (temp - 27)) + (jump if temp == 85 else 0.0)


@pytest.mark.parametrize("vth0, tempco, jump", [(2.9, 0.0, 0.0), (3.1, -2e-5, 0.0), (2.8, 3e-5, 0.08), (3.2, 0.0, -0.15)],
                         ids=["low part", "high part", "late edge at 85 C", "early edge at 85 C"])
def test_bench_prints_the_figures(signoff, vth0, tempco, jump):
    done = bench(signoff | {"FAKE_VTH0": str(vth0), "FAKE_TEMPCO": str(tempco), "FAKE_JUMP_85": str(jump)})
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == FIGURES

    ratios = read_ladder(SMALL).ratios(PTAT_SHARE)
    code = min(CODES, key=lambda one: abs(vth0 * ratios[one] - 3.0))
    trimmed = [fake_threshold(vth0, code, temp, tempco=tempco, jump=jump) for temp in (0, 27, 85)]
    low = [fake_threshold(vth0, -16, temp, tempco=tempco, jump=jump) for temp in (0, 27, 85)]
    high = [fake_threshold(vth0, 15, temp, tempco=tempco, jump=jump) for temp in (0, 27, 85)]
    expected = [vth0, (vth0 - 3.0) * 1e3, code, (trimmed[1] - 3.0) * 1e3, *trimmed, (max(trimmed) - min(trimmed)) * 1e3,
                *low, (max(low) - min(low)) * 1e3, *high, (max(high) - min(high)) * 1e3]
    for (name, value), wanted in zip(found, expected):
        assert value == pytest.approx(wanted, abs=2e-6 if name.endswith("_v") else 2e-3), name
    assert (Path(signoff["SIGNOFF_DIR"]) / "trim_checks_wide.sp").exists() == bool(jump)


def test_bench_decks_include_header_cells_and_top(signoff):
    assert bench(signoff).returncode == 0
    for stem in ("trim_untrimmed", "trim_checks"):
        deck = (Path(signoff["SIGNOFF_DIR"]) / f"{stem}.sp").read_text()
        includes = re.findall(r'(?m)^\.include "(.*)"$', deck)
        assert includes == [signoff["SIGNOFF_HEADER"], signoff["SIGNOFF_NETLIST"], str(CASES / "top_small.spice")]


def test_decks_share_one_netlist(signoff):
    assert bench(signoff).returncode == 0
    decks = [(Path(signoff["SIGNOFF_DIR"]) / f"{stem}.sp").read_text() for stem in ("trim_untrimmed", "trim_checks")]
    assert decks[0].split(".control")[0] == decks[1].split(".control")[0]


@pytest.mark.parametrize("vth0, code", [(2.5, 15), (3.6, -16)])
def test_out_of_reach_warns_and_goes_on(signoff, vth0, code):
    done = bench(signoff | {"FAKE_VTH0": str(vth0)})
    assert done.returncode == 0, done.stderr
    assert dict(figures(done.stdout))["trim_code"] == code
    assert "outside the reachable" in done.stderr


@pytest.mark.parametrize("mode, message", [
    ("error", "ngspice failed .*unknown subckt"),
    ("exit", "ngspice exited with 3"),
    ("garbled", "cannot read"),
    ("nocross", "no rising threshold of vok at code 00000 and 27 C"),
])
def test_failed_simulation_stops_the_bench(signoff, mode, message):
    done = bench(signoff | {"FAKE_NGSPICE_MODE": mode})
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert done.stdout == ""


def test_bench_needs_signoff():
    done = trim("bench")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "SIGNOFF_HEADER /nonexistent/header.spice does not exist"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "SIGNOFF_NETLIST /nonexistent/cells.spice does not exist"),
    ("SIGNOFF_DIR", "/nonexistent", "SIGNOFF_DIR /nonexistent is not a folder"),
    ("SIGNOFF_NETLIST", "", "SIGNOFF_NETLIST is not set"),
])
def test_bad_environment_is_refused(signoff, name, value, message):
    done = bench(signoff | {name: value})
    assert done.returncode != 0
    assert message in done.stderr


@pytest.mark.parametrize("options, message", [
    (["--core", CASES / "absent.spice"], "core netlist .*absent.spice does not exist"),
    (["--core", CASES / "top_small.spice"], "holds no subcircuit disloc_core"),
    (["--top", CASES / "absent.spice"], "top netlist .*absent.spice does not exist"),
    (["--top", CASES / "top_empty.spice"], "the subcircuit disloc is empty"),
    (["--top", SMALL], "holds no subcircuit disloc$"),
])
def test_bad_netlist_is_refused(signoff, options, message):
    done = trim("bench", "--core", SMALL, "--top", CASES / "top_small.spice", *options, env=signoff)
    assert done.returncode != 0
    assert re.search(message, done.stderr.strip()), done.stderr


def test_codes_table_and_pick():
    done = trim("codes", "--core", SMALL, "--vth", "2.75")
    assert done.returncode == 0
    assert len(done.stdout.splitlines()) == 34
    assert done.stdout.splitlines()[-1] == "pick 01110 (+14), predicted 2.9999 V"


def test_codes_with_garbled_netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(SMALL.read_text().replace("w=1.41 l=160 ; eight", "w=1.41 l=1 60"))
    done = trim("codes", "--core", path)
    assert done.returncode != 0
    assert "core.spice:17: cannot read the device line 'xr8 n2 n3" in done.stderr


def test_measure_needs_the_kit(tmp_path):
    done = trim("measure", "--seed", "1", "--core", SMALL, "--top", CASES / "top_small.spice", "--cells", SMALL,
                "--dir", tmp_path, env={"PDK_ROOT": str(tmp_path / "no_kit")})
    assert done.returncode != 0
    assert "sky130.lib.spice does not exist" in done.stderr


def test_measure_needs_a_positive_seed(tmp_path):
    done = trim("measure", "--seed", "0", "--dir", tmp_path)
    assert done.returncode != 0
    assert "seed 0 is not 1 or more" in done.stderr
