import importlib.util
import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_spice", ROOT / "scripts/logic_spice.py")
logic_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_spice)


def build(tmp_path, design, order):
    out = tmp_path / "tiny.spice"
    logic_spice.write(design, "tiny", CASES / "logic_kit_cells.spice", out, order)
    return [line for line in out.read_text().splitlines() if not line.startswith("*")]


def test_pins_follow_the_kit_order(tmp_path):
    lines = build(tmp_path, json.loads((CASES / "logic_nand.json").read_text()), ["y", "a", "b"])
    assert lines[0] == ".subckt tiny vddd vss y a b_0 b_1"
    assert lines[1] == "xcell0 inner a b_0 vddd vss sg13g2_nand2_1"
    assert lines[2] == "xcell1 y inner b_1 vddd vss sg13g2_nor2_1"


def test_port_order_must_list_every_port(tmp_path):
    with pytest.raises(SystemExit, match="does not list"):
        build(tmp_path, json.loads((CASES / "logic_nand.json").read_text()), ["y", "a"])


def test_shared_port_net_is_refused(tmp_path):
    design = json.loads((CASES / "logic_nand.json").read_text())
    design["modules"]["tiny"]["ports"]["y"]["bits"] = [2]
    with pytest.raises(SystemExit, match="share one net"):
        build(tmp_path, design, ["y", "a", "b"])


def test_unknown_cell_is_refused(tmp_path):
    design = json.loads((CASES / "logic_nand.json").read_text())
    design["modules"]["tiny"]["cells"]["u2"]["type"] = "sg13g2_xor2_1"
    with pytest.raises(SystemExit, match="does not define"):
        build(tmp_path, design, ["y", "a", "b"])
