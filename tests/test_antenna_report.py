import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import antenna_report  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(folder, *args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "antenna_report.py"), str(folder), *args],
                          capture_output=True, text=True)


def test_clean_report_passes():
    result = run(CASES / "antenna_clean")
    assert result.returncode == 0
    assert "clean" in result.stdout


def test_violations_counted_by_rule():
    found = antenna_report.violations(CASES / "antenna_violations" / "kh_zone_kh_zone_antenna.lyrdb")
    assert found == {"Ant.b_Metal4": 2, "Ant.b_Metal3": 1}
    assert run(CASES / "antenna_violations").returncode != 0


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="unreadable"):
        antenna_report.violations(CASES / "antenna_garbled" / "kh_zone_kh_zone_antenna.lyrdb")
    assert run(CASES / "antenna_garbled").returncode != 0


def test_report_without_the_rules_fails(tmp_path):
    (tmp_path / "x_antenna.lyrdb").write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(ValueError, match="no rule"):
        antenna_report.violations(tmp_path / "x_antenna.lyrdb")


def test_missing_report_and_failed_run_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run(CASES / "antenna_clean", "--status", "1").returncode != 0
