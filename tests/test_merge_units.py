import importlib.util
from pathlib import Path

import pytest

from disloc_trim.ladder import resistance

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_units", ROOT / "scripts" / "merge_units.py")
merge_units = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_units)

UNIT = "sky130_fd_pr__res_xhigh_po w=1.41"


def run(tmp_path, body, ports="a b vss"):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(f".subckt disloc_core {ports}\n{body}\n.ends disloc_core\n")
    merge_units.main(source, target)
    return [line.split() for line in target.read_text().splitlines() if line and not line.startswith("*")]


def test_chain_keeps_its_resistance(tmp_path):
    lines = run(tmp_path, f"x1 a i1 vss {UNIT} l=187.21\nx2 i1 i2 vss {UNIT} l=33.37\nx3 b i2 vss {UNIT} l=187.21")
    merged = [words for words in lines if words[0].startswith("Xmerged")]
    assert len(merged) == 1
    assert {merged[0][1], merged[0][2]} == {"a", "b"}
    length = float(merged[0][-1].removeprefix("l="))
    units = resistance(1.41, 187.21) * 2 + resistance(1.41, 33.37)
    assert resistance(1.41, length) == pytest.approx(units, rel=1e-6)


def test_extracted_names_stay_fixed_width(tmp_path):
    lines = run(tmp_path, "X0 a i1 vss sky130_fd_pr__res_xhigh_po_1p41 l=100\nX1 i1 b vss sky130_fd_pr__res_xhigh_po_1p41 l=100")
    merged = [words for words in lines if words[0].startswith("Xmerged")]
    assert merged[0][4:] == ["sky130_fd_pr__res_xhigh_po_1p41", f"l={merge_units.merged_length([100, 100]):.4f}"]


def test_inner_capacitors_move_to_the_nearer_end(tmp_path):
    body = "\n".join([
        f"x1 a i1 vss {UNIT} l=100", f"x2 i1 i2 vss {UNIT} l=100", f"x3 i2 b vss {UNIT} l=100",
        "C1 i1 vss 1f", "C2 i2 vss 2f", "C3 i1 a 3f",
    ])
    capacitors = {words[0]: words[1:] for words in run(tmp_path, body) if words[0].startswith("C")}
    assert capacitors["C1"] == ["a", "vss", "1f"]
    assert capacitors["C2"] == ["b", "vss", "2f"]
    assert "C3" not in capacitors


def test_chain_stops_at_a_device(tmp_path):
    body = f"x1 a i1 vss {UNIT} l=100\nx2 i1 b vss {UNIT} l=100\nxq vss vss i1 sky130_fd_pr__pnp_05v5_W3p40L3p40"
    merged = [words for words in run(tmp_path, body) if words[0].startswith("Xmerged")]
    assert len(merged) == 2


def test_garbled_resistor_fails(tmp_path):
    with pytest.raises(merge_units.MergeError, match="cannot read the resistor"):
        run(tmp_path, f"x1 a b vss {UNIT} length=100")


def test_loop_of_inner_nodes_fails(tmp_path):
    body = f"x1 i1 i2 vss {UNIT} l=100\nx2 i2 i1 vss {UNIT} l=100\nx3 a b vss {UNIT} l=100"
    with pytest.raises(merge_units.MergeError, match="loop"):
        run(tmp_path, body)


def test_missing_cell_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(merge_units.MergeError, match="no subcircuit disloc_core"):
        merge_units.main(source, tmp_path / "out.spice")
