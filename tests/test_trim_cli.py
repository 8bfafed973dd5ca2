import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from disloc_trim.codes import CODES
from disloc_trim.errors import TrimError
from disloc_trim.ladder import read_ladder
from disloc_trim.procedure import END_PARTS, code_ratios
from disloc_trim.spice import offset_top

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim"
SMALL = CASES / "ladder_small.spice"
LEAF_CELLS = ("disloc_core", "disloc_sense", "disloc_switch", "disloc_buffer", "disloc_flag")
POWERUP_CASES = {"vok": ["10us_20mv", "10us_50mv", "100us_20mv", "100us_50mv"], "bod": ["10us_20mv", "10us_50mv"]}
POWERUP_FIGURES = [name for output, cases in POWERUP_CASES.items() for name in (f"powerup_{output}_max_v", *(f"powerup_{output}_{case}_v" for case in cases))]
FIGURES = ["vth_untrimmed_v", "error_before_mv", "trim_code", "error_after_mv", *["vth_trimmed_v"] * 3, "drift_mv",
           "vbo_untrimmed_v", *["vbo_trimmed_v"] * 3, "vbo_drift_mv", "flag_hysteresis_v",
           *["vth_code_m16_v"] * 3, "drift_code_m16_mv", "prediction_error_m16_mv", *["vbo_code_m16_v"] * 3, "vbo_prediction_error_m16_mv",
           *["vth_code_p15_v"] * 3, "drift_code_p15_mv", "prediction_error_p15_mv", *["vbo_code_p15_v"] * 3, "vbo_prediction_error_p15_mv",
           "flag_hysteresis_code_p15_85c_v", "flag_hysteresis_code_m16_0c_v"]
SAMPLE_FIGURES = FIGURES[:13]
for part in ("low_end", "high_end"):
    FIGURES += [f"{part}_vth_untrimmed_v", f"{part}_trim_code", *[f"{part}_vth_trimmed_v"] * 3, *[f"{part}_vbo_trimmed_v"] * 3]
OFFSET_GAIN = 25.0  # V of rising threshold per V of offset, the fake's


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
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} a\n.ends {cell}\n" for cell in LEAF_CELLS))
    (tmp_path / "work").mkdir()
    return {
        "PATH": f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_TEMP": "27",
    }


def bench(env, *extra):
    return trim("bench", "--core", SMALL, "--top", CASES / "top_small.spice", *extra, env=env)


def fake_threshold(vth0, code, temp, step=0.0055, tempco=0.0, jump=0.0):
    return vth0 * (1 + step * code) * (1 + tempco * (temp - 27)) + (jump if temp == 85 else 0.0)


def fake_vbo(vbo0, code, temp, step=0.0055, tempco=0.0):
    return vbo0 * (1 + step * code) * (1 + tempco * (temp - 27))


def spread(values):
    return (max(values) - min(values)) * 1e3


def test_later_seeds_leave_out_the_listed_cases(signoff):
    done = bench(signoff | {"SIGNOFF_SEED": "2", "FAKE_VTH0": "2.9", "FAKE_VBO0": "3.3"})
    assert done.returncode == 0, done.stderr
    assert [name for name, _ in figures(done.stdout)] == SAMPLE_FIGURES


@pytest.mark.parametrize("vth0, vbo0, tempco, jump", [(2.9, 3.3, 0.0, 0.0), (3.1, 3.4, -2e-5, 0.0), (2.95, 3.25, 3e-5, 0.08), (3.2, 3.35, 0.0, -0.15)],
                         ids=["low part", "high part", "late edge at 85 C", "early edge at 85 C"])
def test_bench_prints_the_figures(signoff, vth0, vbo0, tempco, jump):
    done = bench(signoff | {"FAKE_VTH0": str(vth0), "FAKE_VBO0": str(vbo0), "FAKE_TEMPCO": str(tempco), "FAKE_VBO_TEMPCO": str(tempco),
                            "FAKE_JUMP_85": str(jump)})
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == FIGURES

    ratios = code_ratios(read_ladder(SMALL))
    temps = (0, 27, 85)

    def part(vth_untrimmed):
        code = min(CODES, key=lambda one: abs(vth_untrimmed * ratios[one] - 3.0))
        return code, [fake_threshold(vth_untrimmed, code, temp, tempco=tempco, jump=jump) for temp in temps], [fake_vbo(vbo0, code, temp, tempco=tempco) for temp in temps]

    code, trimmed, vbo = part(vth0)
    expected = [vth0, (vth0 - 3.0) * 1e3, code, (trimmed[1] - 3.0) * 1e3, *trimmed, spread(trimmed), vbo0, *vbo, spread(vbo), 0.1]
    for listed in (-16, 15):
        rising = [fake_threshold(vth0, listed, temp, tempco=tempco, jump=jump) for temp in temps]
        falling = [fake_vbo(vbo0, listed, temp, tempco=tempco) for temp in temps]
        expected += [*rising, spread(rising), (rising[1] - vth0 * ratios[listed]) * 1e3, *falling, None]
    expected += [0.1, 0.1]
    for _, volts in END_PARTS:
        end_untrimmed = vth0 - OFFSET_GAIN * volts
        end_code, end_trimmed, end_vbo = part(end_untrimmed)
        expected += [end_untrimmed, end_code, *end_trimmed, *end_vbo]

    assert len(found) == len(expected)
    for (name, value), wanted in zip(found, expected):
        if wanted is not None:
            assert value == pytest.approx(wanted, abs=2e-6 if name.endswith("_v") else 2e-3), name
    assert (Path(signoff["SIGNOFF_DIR"]) / "trim_checks_wide.sp").exists() == bool(jump)


@pytest.mark.parametrize("seed, runs", [("1", True), ("8", True), ("9", False)])
def test_power_ups_run_up_to_the_given_seed(signoff, seed, runs):
    done = bench(signoff | {"SIGNOFF_SEED": seed}, "--powerup-seeds", "8")
    assert done.returncode == 0, done.stderr
    names = [name for name, _ in figures(done.stdout)]
    assert all(name in names for name in POWERUP_FIGURES) == runs
    assert any(name in names for name in POWERUP_FIGURES) == runs
    assert (Path(signoff["SIGNOFF_DIR"]) / "trim_powerups.sp").is_file() == runs


@pytest.mark.parametrize("temp", [27, 85, 0])
def test_power_ups_that_release_are_reported(signoff, temp):
    # The fake's edges come 30 mV early on a power-up, so the ramps that stop 20 mV short of the
    # measured edges release, and those that stop 50 mV short do not.
    done = bench(signoff | {"SIGNOFF_SEED": "2", "SIGNOFF_TEMP": str(temp), "FAKE_VTH0": "2.95", "FAKE_VBO0": "3.3", "FAKE_TEMPCO": "-2e-4",
                            "FAKE_VBO_TEMPCO": "3e-4", "FAKE_EARLY": "0.03", "FAKE_FLAG_EARLY": "0.03"}, "--powerup-seeds", "2")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == SAMPLE_FIGURES + POWERUP_FIGURES
    values = dict(found)
    code = int(values["trim_code"])
    rising = fake_threshold(2.95, code, temp, tempco=-2e-4)
    release = fake_vbo(3.3, code, temp, tempco=3e-4) + 0.1
    for output, edge in (("vok", rising), ("bod", release)):
        for case in POWERUP_CASES[output]:
            wanted = edge - 0.02 if case.endswith("_20mv") else 0.0
            assert values[f"powerup_{output}_{case}_v"] == pytest.approx(wanted, abs=1e-5), case
        assert values[f"powerup_{output}_max_v"] == pytest.approx(edge - 0.02, abs=1e-5)


def test_power_ups_stop_under_the_measured_edges(signoff):
    done = bench(signoff | {"SIGNOFF_SEED": "2", "FAKE_VTH0": "2.95", "FAKE_VBO0": "3.3"}, "--powerup-seeds", "2")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    rising = [value for name, value in values if name == "vth_trimmed_v"][1]
    release = fake_vbo(3.3, int(dict(values)["trim_code"]), 27) + 0.1
    deck = (Path(signoff["SIGNOFF_DIR"]) / "trim_powerups.sp").read_text()
    ramps = [[float(word) for word in text.split()] for text in re.findall(r"(?m)^alter @vsup\[pwl\] = \[ (.*) \]$", deck)]
    assert [ramp[:3] for ramp in ramps] == [[0, 0, rise] for rise in (10e-6, 10e-6, 100e-6, 100e-6, 10e-6, 10e-6)]
    tops = [rising - 0.02, rising - 0.05] * 2 + [release - 0.02, release - 0.05]
    assert [ramp[3] for ramp in ramps] == pytest.approx(tops, abs=1e-6)
    assert all(ramp[4] == pytest.approx(ramp[2] + 1e-3) and ramp[5] == ramp[3] for ramp in ramps)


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


@pytest.mark.parametrize("vth0, vbo0, code", [(2.5, 3.3, 15), (3.6, 3.9, -16)])
def test_out_of_reach_warns_and_goes_on(signoff, vth0, vbo0, code):
    done = bench(signoff | {"FAKE_VTH0": str(vth0), "FAKE_VBO0": str(vbo0)})
    assert done.returncode == 0, done.stderr
    assert dict(figures(done.stdout))["trim_code"] == code
    assert "outside the reachable" in done.stderr


@pytest.mark.parametrize("mode, message", [
    ("error", "ngspice failed .*unknown subckt"),
    ("exit", "ngspice exited with 3"),
    ("garbled", "cannot read"),
    ("nocross", "no rising threshold of vok at code 00000 and 27 C"),
    ("noflag", r"no V_BO of bod at code 00000 and 27 C: bod was already high .*\(4.4000 V\), so the flag was still asserted at the top of the fall \(4.700 V\)"),
])
def test_failed_simulation_stops_the_bench(signoff, mode, message):
    done = bench(signoff | {"FAKE_NGSPICE_MODE": mode})
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
    assert done.stdout == ""


def test_assertion_by_lockout_is_no_vbo(signoff):
    done = bench(signoff | {"FAKE_VTH0": "3.6", "FAKE_VBO0": "3.3"})
    assert done.returncode != 0
    assert "bod rose at 3.5000 V with vok low, so the flag did not assert ahead of the lockout" in done.stderr


def test_netlist_without_the_flag_is_refused(signoff):
    cells = Path(signoff["SIGNOFF_NETLIST"])
    cells.write_text(cells.read_text().replace(".subckt disloc_flag", ".subckt disloc_flag_old"))
    done = bench(signoff)
    assert done.returncode != 0
    assert "defines no disloc_flag; the trim bench's cell list must name every leaf cell" in done.stderr


def test_end_parts_run_on_copies_of_the_top(signoff):
    assert bench(signoff).returncode == 0
    work = Path(signoff["SIGNOFF_DIR"])
    main = (work / "trim_untrimmed.sp").read_text().split(".control")[0]
    for part, volts in END_PARTS:
        top = work / part / "top.spice"
        decks = [(work / part / f"{stem}.sp").read_text().split(".control")[0] for stem in ("trim_untrimmed", "trim_checks")]
        assert decks[0] == decks[1]
        assert decks[0] == main.replace(str(CASES / "top_small.spice"), str(top))
        assert f"voffset r2t_offset r2t dc {volts:.9g}" in top.read_text()


def test_offset_copy_of_the_top(tmp_path):
    path = offset_top(CASES / "top_small.spice", SMALL, 0.0125, tmp_path / "top.spice")
    lines = path.read_text().splitlines()
    assert lines[1] == ".subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok bod"
    assert "xsense vdd vss g e1 e2 r2t_offset d share disloc_sense" in lines
    assert "xsenseb vdd vss gb e1b e2b r2tb db shareb disloc_sense" in lines
    assert "cwd d vss 5f" in lines
    assert lines[-2:] == ["voffset r2t_offset r2t dc 0.0125", ".ends disloc"]


@pytest.mark.parametrize("old, new, message", [
    ("xsense vdd vss g ", "xsense vdd vss gx ", "no single disloc_sense on the nodes g and r2t of disloc_core"),
    ("e2 r2t d share", "e2 r2tx d share", "no single disloc_sense on the nodes g and r2t"),
    ("xbuffer vdd", "xr2t_offset r2t_offset 0 1k\nxbuffer vdd", "the node r2t_offset is already in use"),
    (" k6 disloc_core", " disloc_core", "exactly one disloc_core with the 30 ports"),
], ids=["no main sense", "sense off r2t", "node in use", "core ports"])
def test_offset_copy_refuses_an_unknown_top(tmp_path, old, new, message):
    top = tmp_path / "top_in.spice"
    text = (CASES / "top_small.spice").read_text()
    assert old in text
    top.write_text(text.replace(old, new, 1))
    with pytest.raises(TrimError, match=message):
        offset_top(top, SMALL, 0.01, tmp_path / "top.spice")


def test_bench_needs_signoff():
    done = trim("bench")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "SIGNOFF_HEADER /nonexistent/header.spice does not exist"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "SIGNOFF_NETLIST /nonexistent/cells.spice does not exist"),
    ("SIGNOFF_DIR", "/nonexistent", "SIGNOFF_DIR /nonexistent is not a folder"),
    ("SIGNOFF_NETLIST", "", "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_TEMP", "", "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_TEMP", "warm", "SIGNOFF_TEMP 'warm' is not a temperature"),
    ("SIGNOFF_TEMP", "50", "the power-ups run at one of 0, 27, 85 C, not 50 C"),
    ("SIGNOFF_SEED", "one", "SIGNOFF_SEED 'one' is not a seed"),
])
def test_bad_environment_is_refused(signoff, name, value, message):
    done = bench(signoff | {name: value}, "--powerup-seeds", "8")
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
    done = trim("codes", "--core", SMALL, "--vth", "2.85")
    assert done.returncode == 0
    assert len(done.stdout.splitlines()) == 34
    assert done.stdout.splitlines()[-1] == "pick 01010 (+10), predicted 2.9981 V"


def test_codes_with_garbled_netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(SMALL.read_text().replace("w=1.41 l=267 ; eight", "w=1.41 l=2 67"))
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
