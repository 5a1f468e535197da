import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kh_zone_wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "kh_zone_wiring.spice"


def test_coupling_counts_on_both_nets_and_once_in_the_total():
    nets, total = kh_zone_wiring.wiring(CASE.read_text().splitlines())
    assert nets["vctat"] == pytest.approx(2.5)
    assert nets["xdet_vdet"] == pytest.approx(3.5)
    assert nets["VSS"] == pytest.approx(5.0)
    assert nets["IBIAS"] == pytest.approx(0.4)
    assert total == pytest.approx(5.9)


def test_listing_order_does_not_change_the_sums():
    lines = CASE.read_text().splitlines()
    assert kh_zone_wiring.wiring(lines) == kh_zone_wiring.wiring(lines[::-1])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable capacitance"):
        kh_zone_wiring.wiring(["Cw0 vctat VSS 2.0x-15"])


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitors"):
        kh_zone_wiring.wiring(["X0 a b c d sg13_lv_nmos w=1u l=1u"])


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "kh_zone_wiring.py"), *args],
                          capture_output=True, text=True)


def test_budget_is_marked_when_exceeded():
    result = run(str(CASE), "--net", "xdet_vdet=3", "--net", "vctat=150", "--total", "10")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "xdet_vdet" in lines[1] and lines[1].endswith("OVER")
    assert "vctat" in lines[2] and not lines[2].endswith("OVER")


def test_missing_net_and_missing_file_fail(tmp_path):
    assert run(str(CASE), "--net", "nonet").returncode != 0
    assert run(str(tmp_path / "none.spice")).returncode != 0
