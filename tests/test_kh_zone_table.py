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


def by_name(devices):
    return {d["name"]: d for d in devices}


def test_flattening_names_nets_and_drops_wire_estimates():
    devices = by_name(flat())
    assert len(devices) == 24 and "CWX" not in str(sorted(devices))
    assert devices["XCTAT.XMU2"]["pins"] == {"D": "XCTAT.N2", "G": "IBIAS", "S": "VDD"}
    assert devices["XCTAT.XMU2"]["w"] == pytest.approx(1.0) and devices["XCTAT.XMU2"]["l"] == pytest.approx(2.0)
    assert devices["XQ_2"]["pins"] == {"C": "OUT", "B": "OUT", "E": "VSS"}
    assert devices["XDET.XLON1"]["pins"]["G"] == "OUT" and devices["XDET.XLOP1"]["body"] == "XDET.VDET"


def test_blocks_follow_the_name_patterns():
    blocks = kh_zone_table.assign(flat())
    names = {block: sorted(d["name"] for d in members) for block, members in blocks.items()}
    assert names["mirror"] == ["XCTAT.XMD1", "XCTAT.XMU1", "XCTAT.XMU2", "XCTAT.XMU3", "XCTAT.XMU4", "XDET.XMS1"]
    assert names["legs"] == ["XDET.XLOP1", "XDET.XLOP2", "XDET.XLOP3", "XDET.XRP1"]
    assert names["lo_switch"] == ["XDET.XLOSB0"] and names["lo_logic"] == ["XDET.XLOIN", "XDET.XLOIP"]
    assert len(names["npn"]) == 6 and names["cap"] == ["XDET.XCDET"]


def test_centroid_order_is_mirrored_in_both_listing_orders():
    devices = [d for d in flat() if d["name"].startswith("XCTAT.")]
    for order in (devices, devices[::-1]):
        drains = [d["pins"]["D"] for d in kh_zone_table.centroid(order)]
        assert drains == drains[::-1]
        assert drains[len(drains) // 2] == "IBIAS"


def gates(stripe):
    return [t[1] for t in stripe["seq"] if t[0] == "g"]


def test_legs_share_drains_in_pairs_with_dummies_at_the_ends():
    legs = kh_zone_table.assign(flat())["legs"]
    stripes = kh_zone_table.paired_stripes(legs, "XDET.VDET", "legs", 2)
    assert sorted(g for s in stripes for g in gates(s) if not g.startswith("DUMMY")) == \
        ["XDET.XLOP1", "XDET.XLOP2", "XDET.XLOP3", "XDET.XRP1"]
    devices = by_name(legs)
    for stripe in stripes:
        seq = stripe["seq"]
        assert seq[0] == seq[-1] == ("n", "XDET.VDET")
        assert seq[1][1].startswith("DUMMY_") and seq[1][3] == "XDET.VDET"
        assert seq[-2][1].startswith("DUMMY_") and seq[-2][3] == "XDET.VDET"
        for index, token in enumerate(seq):
            if token[0] == "g" and token[1] in devices:
                drain = devices[token[1]]["pins"]["D"]
                assert drain in (seq[index - 1][1], seq[index + 1][1])


def test_chain_keeps_taps_contacted_and_folds_alternately(monkeypatch):
    devices = flat()
    use = kh_zone_table.net_use(devices)
    chain = kh_zone_table.assign(devices)["lo_chain"]
    (single,) = kh_zone_table.chain_stripes(chain, use, ["OUT"])
    nodes = [t[:2] for t in single["seq"] if t[0] != "g"]
    assert nodes == [("n", "XDET.LOOUT"), ("b", "XDET.LON1"), ("n", "XDET.LON2"), ("b", "XDET.LON3"), ("n", "VSS")]

    monkeypatch.setattr(kh_zone_table, "CHAIN_STRIPE_UM", 25.0)
    first, second = kh_zone_table.chain_stripes(chain[::-1], use, ["OUT"])
    assert gates(first) == ["XDET.XLON1", "XDET.XLON2"] and first["align"] == "left"
    assert gates(second) == ["XDET.XLON4", "XDET.XLON3"] and second["align"] == "right"
    assert first["seq"][-1] == ("n", "XDET.LON2") and second["seq"][-1] == ("f", "XDET.LON2")


def test_broken_chain_fails():
    chain = kh_zone_table.assign(flat())["lo_chain"]
    chain = [d for d in chain if d["name"] != "XDET.XLON2"]
    with pytest.raises(ValueError, match="not in series"):
        kh_zone_table.chain_stripes(chain, kh_zone_table.net_use(flat()), [])


def test_logic_gate_halves_share_a_column():
    devices = flat()
    columns = kh_zone_table.logic_columns(kh_zone_table.assign(devices)["lo_logic"],
                                          kh_zone_table.net_use(devices), [])
    assert [key for key, _ in columns] == ["XDET.XLOI"]
    column = columns[0][1]
    assert column["pmos"][0]["seq"] == [("n", "VDD"), ("g", "XDET.XLOIP", 0.5, "XDET.LOOUT"), ("n", "XDET.LOB")]
    assert column["nmos"][0]["w"] == pytest.approx(0.15)


def test_series_node_inside_a_stripe_is_bare():
    a = {"name": "A", "kind": "nmos", "w": 0.3, "l": 0.5, "pins": {"D": "Y", "G": "P", "S": "M"}}
    b = {"name": "B", "kind": "nmos", "w": 0.3, "l": 0.5, "pins": {"D": "M", "G": "Q", "S": "VSS"}}
    use = kh_zone_table.net_use([a, b, {"pins": {"x": "Y"}}])
    for order in ([a, b], [b, a]):
        seq = kh_zone_table.euler_stripe(order, use, [])["seq"]
        assert [t[0] for t in seq] == ["n", "g", "b", "g", "n"] and ("b", "M") in seq


def test_npn_grid_has_dummies_and_faces_the_shared_channel():
    rows = kh_zone_table.npn_rows(kh_zone_table.assign(flat())["npn"], 2)
    assert len(rows) == 2
    for index, row in enumerate(rows):
        assert row[0]["name"].startswith("DUMMY_") and row[-1]["name"].startswith("DUMMY_")
        assert set(row[0]["pins"].values()) == {"VSS"}
        sides = {u["pins"]["C"]: u["side"] for u in row[1:-1]}
        assert sides == ({"OUT": "up", "XDET.RX": "down"} if index == 0 else {"OUT": "down", "XDET.RX": "up"})


def test_table_is_written_for_every_block(tmp_path):
    out = tmp_path / "t.tcl"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "kh_zone_table.py"), str(CASE), "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    for block in ("mirror", "legs", "lo_chain", "lo_switch"):
        assert f"dict set stripes {block} " in text
    assert "dict set columns lo_logic" in text and "XDET.XCDET 6 6 XDET.VDET VSS" in text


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
