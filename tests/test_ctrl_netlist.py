import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"

TOP_LINE = (".subckt kayak_ctrl CLK PD SAMPLE WARM HOT TRIM_TEST1 TRIM_TEST0 TRACK B_ON B_DUMP "
            "C_ON C_DUMP TEST_LO TEST_HI READY ZONE1 ZONE0 VDDD VSS")

spec = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "scripts" / "ctrl_spice.py")
ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_spice)


@pytest.fixture(scope="module")
def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        pytest.fail(f"no standard-cell SPICE at {path}")
    return path


@pytest.fixture(scope="module")
def built():
    spice = BUILD / "kayak_ctrl.spice"
    design = BUILD / "kayak_ctrl.json"
    for path in (spice, design):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return spice.read_text(), design


# BUILT NETLIST

def test_top_pin_order(built):
    text, _ = built
    lines = [line for line in text.splitlines() if line.lower().startswith(".subckt kayak_ctrl ")]
    assert lines == [TOP_LINE]


def test_every_instance_in_kit_pin_order(built, kit):
    text, design = built
    assert ctrl_spice.check_netlist(text, design, kit, "kayak_ctrl") == []


def test_instances_on_controller_supplies(built, kit):
    text, _ = built
    cells = ctrl_spice.read_kit(kit)
    _, instances = ctrl_spice.read_top(text, "kayak_ctrl")
    assert instances
    for name, nets, kind in instances:
        pins = dict(zip(cells[kind][0], nets))
        assert (pins["VDD"], pins["VSS"]) == ("VDDD", "VSS"), name
        assert not re.match(r"sg13g2_(decap|fill)", kind), name


def test_standalone_with_kit_definitions(built, kit):
    text, _ = built
    cells = ctrl_spice.read_kit(kit)
    _, instances = ctrl_spice.read_top(text, "kayak_ctrl")
    for kind in {kind for _, _, kind in instances}:
        assert cells[kind][1] in text, kind
    assert "PDK_ROOT" not in text
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.IGNORECASE | re.MULTILINE)


def test_flip_flop_count(built):
    text, _ = built
    _, instances = ctrl_spice.read_top(text, "kayak_ctrl")
    flip_flops = [name for name, _, kind in instances if kind.startswith("sg13g2_dfrbp")]
    assert 0 < len(flip_flops) < 16


# WRITER CASES

def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("Xu")]


def test_writer_known_answer(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny.json", kit, "tiny")
    assert text.splitlines()[0] == ".subckt tiny A B S1 S0 Y VDDD VSS"
    assert instance_lines(text) == [
        "Xu1 middle A B VDDD VSS sg13g2_nor2_1",
        "Xu2 n8 middle VDDD VDDD VSS sg13g2_nand2_1",
        "Xu3 Y n8 S1 S0 VDDD VSS sg13g2_mux2_1",
    ]
    assert text.count(".subckt sg13g2_") == 3
    assert ctrl_spice.check_netlist(text, CASES / "ctrl_tiny.json", kit, "tiny") == []


def test_swapped_order_is_caught(kit):
    text = (CASES / "ctrl_tiny_swapped.spice").read_text()
    errors = ctrl_spice.check_netlist(text, CASES / "ctrl_tiny.json", kit, "tiny")
    assert errors and errors[0].startswith("Xu1: pin Y of sg13g2_nor2_1")


def test_swapped_supplies_are_caught(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny.json", kit, "tiny")
    text = text.replace("Xu1 middle A B VDDD VSS", "Xu1 middle A B VSS VDDD")
    errors = ctrl_spice.check_netlist(text, CASES / "ctrl_tiny.json", kit, "tiny")
    assert len(errors) == 2


def test_swapped_top_pins_are_caught(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny.json", kit, "tiny")
    text = text.replace(".subckt tiny A B S1 S0", ".subckt tiny A B S0 S1")
    errors = ctrl_spice.check_netlist(text, CASES / "ctrl_tiny.json", kit, "tiny")
    assert any(error.startswith("top pins") for error in errors)


def test_missing_kit_cell_fails(kit):
    with pytest.raises(ctrl_spice.NetlistError, match="sg13g2_nokit_1"):
        ctrl_spice.write_netlist(CASES / "ctrl_tiny_nokit.json", kit, "tiny")


def test_garbled_json_fails(kit):
    with pytest.raises(ctrl_spice.NetlistError, match="cannot read"):
        ctrl_spice.write_netlist(CASES / "ctrl_tiny_garbled.json", kit, "tiny")


def test_open_pin_fails(kit, tmp_path):
    design = json.loads((CASES / "ctrl_tiny.json").read_text())
    del design["modules"]["tiny"]["cells"]["u1"]["connections"]["B"]
    path = tmp_path / "open.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ctrl_spice.NetlistError, match="pin B"):
        ctrl_spice.write_netlist(path, kit, "tiny")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.write_netlist(CASES / "ctrl_tiny.json", tmp_path / "nokit.spice", "tiny")


def test_command_exit_status(kit, tmp_path):
    output = tmp_path / "tiny.spice"
    assert ctrl_spice.main([str(CASES / "ctrl_tiny.json"), "--kit", str(kit), "--top", "tiny", "-o", str(output)]) == 0
    assert output.read_text().startswith(".subckt tiny ")
    assert ctrl_spice.main([str(CASES / "ctrl_tiny_nokit.json"), "--kit", str(kit), "--top", "tiny",
                            "-o", str(tmp_path / "nokit.spice")]) == 1
    assert not (tmp_path / "nokit.spice").exists()


# WIRE LOAD

@pytest.fixture(scope="module")
def liberty(kit):
    return kit.parents[1] / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_wire_load_known_answer(liberty):
    wire_load = ctrl_spice.read_wire_load(liberty, "0_5k")
    assert wire_load == (0.0001, [(1, 7.89), (5, 47.32), (20, 169.4)], 10.99)
    assert ctrl_spice.wire_capacitance(1, wire_load) == pytest.approx(0.789e-15)
    assert ctrl_spice.wire_capacitance(3, wire_load) == pytest.approx(2.7605e-15)
    assert ctrl_spice.wire_capacitance(25, wire_load) == pytest.approx(22.435e-15)


def test_wire_load_written_per_net(kit, liberty, tmp_path):
    design = json.loads((CASES / "ctrl_tiny.json").read_text())
    outputs = {"u1": "Y", "u2": "Y", "u3": "X"}
    for name, cell in design["modules"]["tiny"]["cells"].items():
        cell["port_directions"] = {pin: "output" if pin == outputs[name] else "input" for pin in cell["connections"]}
    path = tmp_path / "tiny.json"
    path.write_text(json.dumps(design))
    text = ctrl_spice.write_netlist(path, kit, "tiny", ctrl_spice.read_wire_load(liberty, "0_5k"))
    wires = [line for line in text.splitlines() if line.startswith("Cwire_")]
    assert "Cwire_middle middle VSS 7.890e-16" in wires
    assert not any(" Y " in line for line in wires)
    assert ctrl_spice.check_netlist(text, path, kit, "tiny") == []


def test_wire_load_needs_directions(kit, liberty):
    with pytest.raises(ctrl_spice.NetlistError, match="port directions"):
        ctrl_spice.write_netlist(CASES / "ctrl_tiny.json", kit, "tiny", ctrl_spice.read_wire_load(liberty, "0_5k"))


def test_unknown_wire_load_fails(liberty):
    with pytest.raises(ctrl_spice.NetlistError, match="nokit"):
        ctrl_spice.read_wire_load(liberty, "nokit")
