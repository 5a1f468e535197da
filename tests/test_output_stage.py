import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import output_stage  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


# WIDTH SCALING
def test_half_width():
    text = output_stage.scale_stage(read("output_stage_detector.spice"), 0.5)
    assert "w=0.3u l=4u" in device(text, "XLOLIM")
    assert "w=0.15u l=0.5u" in device(text, "XLOBUFP")
    assert "w=0.2u l=0.5u" in device(text, "XHIBUFD")
    assert device(text, "XLOLIM").endswith("; caps the stage current")


def test_double_width():
    text = output_stage.scale_stage(read("output_stage_detector.spice"), 2.0)
    assert "w=1.2u l=4u" in device(text, "XHILIM")
    assert "w=0.6u l=0.5u" in device(text, "XHIBUFN")
    assert "w=0.8u l=0.5u" in device(text, "XHIBUFD")


def test_other_devices_untouched():
    original = read("output_stage_detector.spice")
    text = output_stage.scale_stage(original, 2.0)
    for name in ("XLOP1", "XLOPDB", "XHINN1"):
        assert device(text, name) == device(original, name)


def test_width_under_kit_minimum_fails():
    text = read("output_stage_detector.spice").replace("XLOBUFN LOOUTB LOOUT LOD VSS sg13_lv_nmos w=0.3u",
                                                        "XLOBUFN LOOUTB LOOUT LOD VSS sg13_lv_nmos w=0.2u")
    with pytest.raises(output_stage.StageError, match="minimum"):
        output_stage.scale_stage(text, 0.5)


def test_missing_device_fails():
    text = "\n".join(line for line in read("output_stage_detector.spice").splitlines()
                     if not line.startswith("XHIBUFP"))
    with pytest.raises(output_stage.StageError, match="XHIBUFP"):
        output_stage.scale_stage(text, 2.0)


def test_width_on_continuation_line_fails():
    text = read("output_stage_detector.spice").replace("XLOBUFD LOD LOD VSS VSS sg13_lv_nmos w=0.3u",
                                                        "XLOBUFD LOD LOD VSS VSS sg13_lv_nmos\n+ w=0.3u")
    with pytest.raises(output_stage.StageError):
        output_stage.scale_stage(text, 2.0)


# CONFIGURATION AND BENCH COPIES
def test_config_points_at_copy():
    text = output_stage.scratch_config(read("output_stage_config.toml"), "build/output_stage/kh_detector_half.spice")
    assert ('schematic = ["circuits/kh_zone.spice", "circuits/kh_ctat.spice", '
            '"build/output_stage/kh_detector_half.spice"]') in text
    assert "circuits/kh_detector.spice" not in text


def test_config_without_detector_fails():
    text = read("output_stage_config.toml").replace('"circuits/kh_detector.spice"', '"circuits/other.spice"')
    with pytest.raises(output_stage.StageError):
        output_stage.scratch_config(text, "build/output_stage/kh_detector_half.spice")


def test_fixed_codes():
    text = output_stage.fixed_code_bench(".include ../circuits/kh_bias.spice\nop\n* TRIP POINTS\nend\n", -8, 3)
    assert "set pos1 = 7\nset pos2 = 18\n\n* TRIP POINTS" in text
    assert ".include ../" not in text


# OUTPUT PARSING
def test_known_answer():
    values = output_stage.parse_run("criteria", "typical", read("output_stage_criteria.log"))
    assert values == {"low_code": -8, "high_code": -10, "low_rise_c": 12.125, "low_fall_c": 9.375,
                      "high_rise_c": 54.876, "high_fall_c": 51.943}


def test_other_corner_is_not_taken():
    with pytest.raises(output_stage.StageError):
        output_stage.parse_run("criteria", "slow", read("output_stage_criteria.log"))


def test_other_bench_is_not_taken():
    with pytest.raises(output_stage.StageError):
        output_stage.parse_run("criteria_fixed", "typical", read("output_stage_criteria.log"))


def test_missing_output_fails():
    with pytest.raises(output_stage.StageError):
        output_stage.parse_run("criteria", "typical", "")


def test_missing_figure_fails():
    text = read("output_stage_criteria.log").replace(" high_fall_c=51.943,", "")
    with pytest.raises(output_stage.StageError, match="high_fall_c"):
        output_stage.parse_run("criteria", "typical", text)


def test_garbled_figure_fails():
    text = read("output_stage_criteria.log").replace("low_fall_c=9.375", "low_fall_c=9.3.75")
    with pytest.raises(output_stage.StageError, match="low_fall_c"):
        output_stage.parse_run("criteria", "typical", text)


def test_trip_never_crossed_fails():
    text = read("output_stage_criteria.log").replace("high_rise_c=54.876", "high_rise_c=1e+09")
    with pytest.raises(output_stage.StageError, match="never crossed"):
        output_stage.parse_run("criteria", "typical", text)


def test_simulator_error_fails():
    text = read("output_stage_criteria.log") + "criteria typical: ngspice: Error: op failed; see run.log\n"
    with pytest.raises(output_stage.StageError):
        output_stage.parse_run("criteria", "typical", text)


# LARGEST MOVE
def trips(low_rise):
    return {"low_code": 0, "high_code": 0, "low_rise_c": low_rise, "low_fall_c": 8.0,
            "high_rise_c": 55.0, "high_fall_c": 53.0}


@pytest.mark.parametrize("half, double, expected", [
    (9.4, 10.3, (-0.6, ("half", "typical", "low_rise_c"))),
    (10.3, 9.4, (-0.6, ("double", "typical", "low_rise_c"))),
    (10.6, 9.7, (0.6, ("half", "typical", "low_rise_c"))),
])
def test_largest_move_both_orders(half, double, expected):
    results = {("nominal", "typical"): trips(10.0), ("half", "typical"): trips(half),
               ("double", "typical"): trips(double)}
    move, place = output_stage.largest_move(results, {})
    assert move == pytest.approx(expected[0])
    assert place == expected[1]


def test_largest_move_prefers_nominal_codes():
    results = {("nominal", "typical"): trips(10.0), ("half", "typical"): trips(11.0)}
    fixed = {("half", "typical"): trips(10.2)}
    move, place = output_stage.largest_move(results, fixed)
    assert move == pytest.approx(0.2)
    assert place == ("half", "typical", "low_rise_c")
