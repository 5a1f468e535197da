import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kh_zone_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "kh_zone_tiny.spice"


def flat(path=CASE):
    cells = kh_zone_table.read_subckts([path])
    devices = []
    kh_zone_table.flatten(cells, "kh_zone", "", {p: p for p in cells["kh_zone"]["ports"]}, devices)
    return devices


def test_flattening_names_nets_and_drops_wire_estimates():
    devices = {d["name"]: d for d in flat()}
    assert sorted(devices) == ["XCTAT.XMD1", "XCTAT.XMU1", "XCTAT.XMU2", "XCTAT.XMU3", "XCTAT.XMU4", "XQ_1", "XQ_2"]
    assert devices["XCTAT.XMU2"]["pins"] == {"D": "XCTAT.N2", "G": "IBIAS", "S": "VDD"}
    assert devices["XCTAT.XMU2"]["w"] == pytest.approx(1.0) and devices["XCTAT.XMU2"]["l"] == pytest.approx(2.0)
    assert devices["XQ_2"]["pins"] == {"C": "OUT", "B": "OUT", "E": "VSS"}


def test_centroid_order_is_mirrored_in_both_listing_orders():
    devices = [d for d in flat() if d["kind"] == "pmos"]
    for order in (devices, devices[::-1]):
        drains = [d["pins"]["D"] for d in kh_zone_table.centroid(order)]
        assert drains == drains[::-1]
        assert drains[len(drains) // 2] == "IBIAS"


def test_mirror_row_gets_dummies_tied_to_the_body():
    rows = kh_zone_table.make_rows(flat())
    row = rows[0]
    assert row["name"] == "mirror0" and len(row["devices"]) == 7
    for end in (row["devices"][0], row["devices"][-1]):
        assert end["name"].startswith("DUMMY_") and set(end["pins"].values()) == {"VDD"}


def test_unknown_model_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("sg13_lv_pmos w=1u l=2u\nXMU1", "nokit_pmos w=1u l=2u\nXMU1"))
    with pytest.raises(ValueError, match="no layout for model nokit_pmos"):
        flat(bad)


def test_missing_schematic_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "kh_zone_table.py"),
                             str(tmp_path / "none.spice"), "-o", str(tmp_path / "t.tcl")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "t.tcl").exists()
