import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import npn_selft  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_every_npn_gets_selft_0_and_nothing_else_changes():
    source = (CASES / "npn_selft_extracted.spice").read_text().splitlines()
    text, count = npn_selft.restore("\n".join(source))
    lines = text.splitlines()
    assert count == 2
    assert lines[3] == "X344 xdet_rx xdet_rx VSS VSS npn13g2 nx=1 selft=0"
    assert lines[4] == "X345 vctat vctat VSS VSS npn13g2 nx=1 selft=0"
    assert [line for number, line in enumerate(lines) if number not in (3, 4)] == \
        [line for number, line in enumerate(source) if number not in (3, 4)]
    assert text.count("selft=1") == 0


def test_mos_with_npn13g2_in_a_net_name_is_left_alone():
    text, count = npn_selft.restore(".subckt a B\nX1 npn13g2_x B C D npn13g2 nx=1\n"
                                    "X2 npn13g2 B C D sg13_lv_nmos w=1u l=1u\n.ends a\n")
    assert count == 1
    assert text.splitlines()[2].endswith("l=1u")


def test_npn_with_five_terminals_or_no_parameters_is_found():
    text, count = npn_selft.restore(".subckt a B\nX7 c b e s t npn13G2 nx=2\nX8 c b e s npn13g2\n.ends a\n")
    assert count == 2
    assert text.splitlines()[1] == "X7 c b e s t npn13G2 nx=2 selft=0"
    assert text.splitlines()[2] == "X8 c b e s npn13g2 selft=0"


def test_netlist_without_npn_fails(tmp_path):
    with pytest.raises(ValueError, match="npn13G2"):
        npn_selft.restore((CASES / "npn_selft_no_npn.spice").read_text())
    assert npn_selft.main([str(CASES / "npn_selft_no_npn.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_garbled_input_fails(tmp_path):
    assert npn_selft.main([str(tmp_path / "missing.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X344 xdet_rx xdet_rx VSS VSS npn13g2 nx=1\n")
    assert npn_selft.main([str(garbled), "-o", str(tmp_path / "out.spice")]) == 1


def test_command_line_writes_the_netlist(tmp_path):
    output = tmp_path / "kh_zone.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "npn_selft.py"),
                             str(CASES / "npn_selft_extracted.spice"), "-o", str(output)],
                            capture_output=True, text=True, check=True)
    assert "2 npn13G2 instances" in result.stdout
    assert output.read_text().count(" selft=0") == 2


def test_parallel_units_merge_into_ten_emitter_instances():
    units = "".join(f"X{n} rx rx VSS VSS npn13g2 nx=1\n" for n in range(10, 22))
    text, count = npn_selft.restore(".subckt a rx\n" + units + "X30 ct ct VSS VSS npn13g2 nx=2\n"
                                    "X31 ct ct VSS VSS npn13g2 nx=1\n.ends a\n")
    lines = text.splitlines()
    assert count == 3
    assert lines[1] == "X10 rx rx VSS VSS npn13g2 nx=10 selft=0"
    assert lines[2] == "X10_1 rx rx VSS VSS npn13g2 nx=2 selft=0"
    assert lines[3] == "X30 ct ct VSS VSS npn13g2 nx=3 selft=0"
    assert len(lines) == 5


def test_shorted_dummy_units_are_dropped_and_other_nets_kept_apart():
    text, count = npn_selft.restore(".subckt a rx\nX1 VSS VSS VSS VSS npn13g2 nx=1\n"
                                    "X2 rx rx VSS VSS npn13g2 nx=1\nX3 ry ry VSS VSS npn13g2 nx=1\n.ends a\n")
    assert count == 2
    assert text.splitlines()[1:3] == ["X2 rx rx VSS VSS npn13g2 nx=1 selft=0",
                                      "X3 ry ry VSS VSS npn13g2 nx=1 selft=0"]
