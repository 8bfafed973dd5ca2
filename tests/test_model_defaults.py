import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_defaults", ROOT / "scripts" / "model_defaults.py")
model_defaults = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_defaults)

MODEL = """module disloc(vdd);
    parameter real vf = 1.344 from (0:2);             // V at tnom
    parameter real r_s4 = 7.885e5 from (0:inf);       // 16 steps
    parameter real r_s40 = 1.0 from (0:inf);
    parameter real tnom = 27.0;                       // C
    parameter real width = 1e-4 from (0:inf);
endmodule
"""


def test_card_values_become_the_defaults(tmp_path):
    card, model = tmp_path / "model.params", tmp_path / "disloc.va"
    card.write_text(".model dislocmodel disloc vf=1.35012345 r_s4=938723.1 tnom=27 width=2.5e-4\n")
    model.write_text(MODEL)
    model_defaults.main(card, model)
    lines, before = model.read_text().splitlines(), MODEL.splitlines()
    assert lines[1] == "    parameter real vf = 1.35012 from (0:2);           // V at tnom"
    assert lines[2] == "    parameter real r_s4 = 938723 from (0:inf);        // 16 steps"
    assert lines[3] == before[3]
    assert lines[4] == "    parameter real tnom = 27;                         // C"
    assert lines[5] == "    parameter real width = 0.00025 from (0:inf);"
    assert [line.find("//") for line in lines] == [line.find("//") for line in before]


def test_long_value_keeps_a_space_before_its_comment():
    source = "    parameter real vf = 1.3 from (0:2); // V\n"
    assert model_defaults.write_defaults(source, {"vf": 1.23456789e-7}) == "    parameter real vf = 1.23457e-07 from (0:2); // V\n"


@pytest.mark.parametrize("card, message", [
    (".model dislocmodel disloc vf=1.35 r_x=3\n", "the model has no single parameter r_x"),
    (".model dislocmodel disloc vf=1.35 vf=1.36\n", "vf is given twice"),
    (".model dislocmodel disloc vf=abc\n", "cannot read 'vf=abc' as name=number"),
    (".model dislocmodel disloc vf=nan\n", "cannot read 'vf=nan' as name=number"),
    (".model dislocmodel disloc vf\n", "cannot read 'vf' as name=number"),
    (".model dislocmodel disloc\n", "the .model line of disloc has no parameters"),
    (".model dislocmodel dislocx vf=1\n", "expected one .model line of disloc, found 0"),
    (".model a disloc vf=1\n.model b disloc vf=2\n", "expected one .model line of disloc, found 2"),
    ("* empty\n", "expected one .model line of disloc, found 0"),
])
def test_bad_card_is_refused_and_the_model_kept(tmp_path, card, message):
    path, model = tmp_path / "model.params", tmp_path / "disloc.va"
    path.write_text(card)
    model.write_text(MODEL)
    with pytest.raises(model_defaults.DefaultsError, match=message):
        model_defaults.main(path, model)
    assert model.read_text() == MODEL


def test_missing_files_are_refused(tmp_path):
    model = tmp_path / "disloc.va"
    model.write_text(MODEL)
    with pytest.raises(model_defaults.DefaultsError, match="model.params does not exist"):
        model_defaults.main(tmp_path / "model.params", model)


def test_shipped_model_takes_every_fitted_name():
    names = ["vf", "dvf_dt", "nf", "mf", "tnom", "r_h", "r_s4", "r_s0", "r_t", "r_a", "r_b", "r_th", "r_t4", "r_t0", "r_1",
             "r_fh", "r_u4", "r_u0", "r_1b", "r_2", "r_2b", "v_off_rise", "v_off_fall", "v_off_bo_fall", "v_off_bo_rise", "v_hold"]
    source = (ROOT / "model/disloc.va").read_text()
    written = model_defaults.write_defaults(source, dict.fromkeys(names, 1.0))
    assert len(re.findall(r"(?m)^\s*parameter real \w+ = 1[ ;]", written)) == len(names)
