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
            "C_ON C_DUMP TEST_LO TEST_HI PRECHARGE READY ZONE1 ZONE0 VDDD VSS")
CORE_LINE = (".subckt kayak_ctrl_core clock reset_n sample warm hot trim_test1 trim_test0 "
             "leg_b leg_c leg_b_idle leg_c_idle precharge ready zone1 zone0 VDDC VSS")
DOMAINS = {"kayak_ctrl_core": "VDDC"}
HAND = {"kayak_ctrl_rail": ["VDDC", "VDDD", "VSS"]}
SPLIT_DOMAINS = {"inner": "VRAIL"}
SPLIT_HAND = {"cut": ["VRAIL", "VDDD", "VSS"]}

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


def built_file(name):
    path = BUILD / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path.read_text()


# BUILT NETLIST

def test_top_pin_order(built):
    text, _ = built
    lines = [line for line in text.splitlines() if line.lower().startswith(".subckt kayak_ctrl")]
    assert lines == [TOP_LINE, CORE_LINE]


def test_every_instance_in_kit_pin_order(built, kit):
    text, design = built
    assert ctrl_spice.check_netlist(text, design, kit, "kayak_ctrl", DOMAINS, HAND) == []


def test_edge_cells_always_on_and_core_on_switched_rail(built, kit):
    text, _ = built
    cells = ctrl_spice.read_kit(kit)
    for module, rail in (("kayak_ctrl", "VDDD"), ("kayak_ctrl_core", "VDDC")):
        _, instances = ctrl_spice.read_top(text, module)
        assert instances
        for name, nets, kind in instances:
            if kind == "kayak_ctrl_core":
                assert nets[-2:] == ["VDDC", "VSS"], name
            elif kind == "kayak_ctrl_rail":
                assert nets == ["PD", "reset_n", "VDDC", "VDDD", "VSS"], name
            else:
                pins = dict(zip(cells[kind][0], nets))
                assert (pins["VDD"], pins["VSS"]) == (rail, "VSS"), name
                assert not re.match(r"sg13g2_(decap|fill)", kind), name


def test_edge_file_leaves_the_core_out():
    text = built_file("kayak_ctrl_edge.spice")
    assert TOP_LINE in text.splitlines()
    assert ".subckt kayak_ctrl_core " not in text
    assert "sg13g2_dfrbpq_1" not in text


def test_cosim_core_matches_the_gate_netlist(built):
    gates, _ = built
    cosim = built_file("kayak_ctrl_cosim.spice")
    assert cosim.splitlines()[0] == CORE_LINE
    assert "Ain [clock reset_n sample warm hot trim_test1 trim_test0]" in cosim
    assert "[leg_b leg_c leg_b_idle leg_c_idle precharge ready zone1 zone0] kayak_ctrl_core_out" in cosim
    # fifteen flip-flop clock pins of 2.77 fF and a wire
    load = re.search(r"^Cload_clock clock VSS (\S+)$", cosim, re.MULTILINE)
    assert load and 42e-15 < float(load.group(1)) < 70e-15
    wrapper = built_file("kayak_ctrl_core_cosim.v")
    assert ".clock({core_in[6]})" in wrapper and ".trim_test({core_in[1], core_in[0]})" in wrapper
    assert ".zone({core_out[1], core_out[0]})" in wrapper


def test_standalone_with_kit_definitions(built, kit):
    text, _ = built
    cells = ctrl_spice.read_kit(kit)
    kinds = set()
    for module in ("kayak_ctrl", "kayak_ctrl_core"):
        kinds |= {kind for _, _, kind in ctrl_spice.read_top(text, module)[1]}
    kinds -= {"kayak_ctrl_core", "kayak_ctrl_rail"}
    assert "sg13g2_dfrbpq_1" in kinds and "sg13g2_dlygate4sd3_1" in kinds
    for kind in kinds:
        assert cells[kind][1] in text, kind
    assert "PDK_ROOT" not in text
    assert not re.search(r"^\s*\.(include|lib)\b", text, re.IGNORECASE | re.MULTILINE)


# Listed miss: the synchronised search decode and the leg parking take the core to 18
# flip-flops against the plan's fewer than 16 (signoff/pending, controller_flip_flops).
@pytest.mark.xfail(strict=True, reason="18 flip-flops against the planned fewer than 16")
def test_flip_flop_count(built):
    text, _ = built
    _, instances = ctrl_spice.read_top(text, "kayak_ctrl_core")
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


def test_names_differing_in_case_stay_apart(kit, tmp_path):
    # SPICE folds case, so a wire named y beside the port Y would short them
    design = json.loads((CASES / "ctrl_tiny.json").read_text())
    design["modules"]["tiny"]["netnames"]["y"] = design["modules"]["tiny"]["netnames"].pop("middle")
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    text = ctrl_spice.write_netlist(path, kit, "tiny")
    assert instance_lines(text)[0] == "Xu1 y_7 A B VDDD VSS sg13g2_nor2_1"
    assert ctrl_spice.check_netlist(text, path, kit, "tiny") == []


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


# SWITCHED RAIL CASES

def split_lines(text):
    return [line for line in text.splitlines() if line.startswith(("Xclamp", "Xcore", "Xrail", "Xflop", "Xinverter"))]


def test_split_known_answer(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny_split.json", kit, "edge", None, SPLIT_DOMAINS, SPLIT_HAND)
    assert ".subckt edge A PD Y VDDD VSS" in text.splitlines()
    assert ".subckt inner D GO Q1 Q0 VRAIL VSS" in text.splitlines()
    assert split_lines(text) == [
        "Xclamp Y q_0 q_1 PD VDDD VSS sg13g2_nor3_1",
        "Xcore A go q_1 q_0 VRAIL VSS inner",
        "Xrail PD go VRAIL VDDD VSS cut",
        "Xflop Q1 D VRAIL GO VRAIL VSS sg13g2_dfrbpq_1",
        "Xinverter Q0 D VRAIL VSS sg13g2_inv_1",
    ]
    assert ctrl_spice.check_netlist(text, CASES / "ctrl_tiny_split.json", kit, "edge", SPLIT_DOMAINS, SPLIT_HAND) == []


def test_split_core_on_the_wrong_rail_is_caught(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny_split.json", kit, "edge", None, SPLIT_DOMAINS, SPLIT_HAND)
    for wrong in (text.replace("Xinverter Q0 D VRAIL VSS", "Xinverter Q0 D VDDD VSS"),
                  text.replace("Xcore A go q_1 q_0", "Xcore A go q_0 q_1"),
                  text.replace("Xrail PD go VRAIL VDDD", "Xrail PD go VDDD VRAIL")):
        assert ctrl_spice.check_netlist(wrong, CASES / "ctrl_tiny_split.json", kit, "edge", SPLIT_DOMAINS, SPLIT_HAND)


def test_split_without_the_rail_cell_fails(kit):
    with pytest.raises(ctrl_spice.NetlistError, match="cut"):
        ctrl_spice.write_netlist(CASES / "ctrl_tiny_split.json", kit, "edge", None, SPLIT_DOMAINS)


def test_split_omit_leaves_the_child_out(kit):
    text = ctrl_spice.write_netlist(CASES / "ctrl_tiny_split.json", kit, "edge", None, SPLIT_DOMAINS, SPLIT_HAND,
                                    omit=("inner",))
    assert ".subckt inner" not in text and "Xcore A go q_1 q_0 VRAIL VSS inner" in text


def test_cosim_loads_and_bit_order(liberty):
    capacitance = ctrl_spice.read_pin_capacitance(liberty)
    assert capacitance["sg13g2_dfrbpq_1"]["CLK"] == pytest.approx(2.76976e-15)
    text = ctrl_spice.write_cosim(CASES / "ctrl_tiny_split.json", "inner", "model", "VRAIL", capacitance)
    assert text.splitlines()[:4] == [
        ".subckt inner D GO Q1 Q0 VRAIL VSS",
        "Ain [D GO] [D_d GO_d] kayak_ctrl_core_in",
        "Acore [D_d GO_d] [Q1_d Q0_d] model",
        "Aout [Q1_d Q0_d] [Q1 Q0] kayak_ctrl_core_out",
    ]
    # D drives a clock pin (2.770 fF) and an inverter (2.867 fF); GO one reset pin (5.087 fF)
    assert "Cload_D D VSS 5.637e-15" in text and "Cload_GO GO VSS 5.087e-15" in text
    wrapper = ctrl_spice.write_wrapper(CASES / "ctrl_tiny_split.json", "inner")
    assert ".D({core_in[1]})" in wrapper and ".GO({core_in[0]})" in wrapper
    assert ".Q({core_out[1], core_out[0]})" in wrapper


def test_cosim_without_pin_capacitance_fails():
    with pytest.raises(ctrl_spice.NetlistError, match="capacitance"):
        ctrl_spice.write_cosim(CASES / "ctrl_tiny_split.json", "inner", "model", "VRAIL", {"sg13g2_inv_1": {"A": 1e-15}})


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
