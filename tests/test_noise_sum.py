import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_sum  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_sum_two_devices.log"


def test_device_total_rebuilt_from_its_sources():
    case, sources = noise_sum.parse(CASE.read_text())
    devices = noise_sum.by_device(sources)
    assert case == "cold zone at vin=0.5 v"
    assert devices["xota.xmop"] == pytest.approx(5e-6, rel=1e-9)  # 3 and 4 uV, not the listed 98 mV
    assert devices["xload"] == pytest.approx(1e-6, rel=1e-9)      # 1 uV, not counted twice
    assert devices["xota.xrzf"] == 0.0


def test_inoise_lines_are_ignored():
    _, sources = noise_sum.parse(CASE.read_text())
    assert not any(name.startswith("n.xota.xmop.nsg13_lv_pmos_idid") and value > 1e-3 for name, value in sources.items())


def test_ranking_does_not_follow_listing_order():
    listing = ["noise contributions: test",
               "onoise_total_n.xa.m.nsg13_lv_nmos_idid = 2.0e-06",
               "onoise_total_n.xb.m.nsg13_lv_nmos_idid = 7.0e-06"]
    for lines in (listing, [listing[0], *reversed(listing[1:])]):
        case, sources = noise_sum.parse("\n".join(lines))
        _, rows = noise_sum.report(case, noise_sum.by_device(sources))
        assert [device for device, _ in rows] == ["xb.m", "xa.m"]
        assert rows[0][1] == pytest.approx(7e-6)


def test_shares_and_sum():
    case, sources = noise_sum.parse(CASE.read_text())
    text, rows = noise_sum.report(case, noise_sum.by_device(sources))
    total = math.sqrt(sum(value ** 2 for _, value in rows))
    assert total == pytest.approx(math.sqrt(26) * 1e-6)
    assert "noise_devices_uv = 5.099" in text


def test_last_marker_wins():
    text = ("noise contributions: first\nonoise_total_n.xa.m.nsg13_lv_nmos_idid = 9.0e-06\n"
            "noise contributions: second\nonoise_total_n.xb.m.nsg13_lv_nmos_idid = 1.0e-06\n")
    case, sources = noise_sum.parse(text)
    assert case == "second"
    assert list(noise_sum.by_device(sources)) == ["xb.m"]


@pytest.mark.parametrize("text", [
    "onoise_total_n.xa.m.nsg13_lv_nmos_idid = 1.0e-06\n",                          # no marker
    "noise contributions: empty\nnoise_uv = 1.0e+02\n",                              # nothing listed
    "noise contributions: bad\nonoise_total_n.xa.m.nsg13_lv_nmos_idid = 1.0e-0x\n",  # garbled
    "noise contributions: bad\nonoise_total_n.xa.m.nsg13_lv_nmos_idid = nan\n",
])
def test_bad_listing_fails(text, tmp_path):
    with pytest.raises(ValueError):
        noise_sum.parse(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_sum.py"), str(log)], capture_output=True, text=True)
    assert done.returncode != 0


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_sum.py"), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_line_prints_table():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_sum.py"), str(CASE)], capture_output=True, text=True)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[2].split()[0] == "xota.xmop"
    assert lines[-1] == "noise_devices_uv = 5.099"
