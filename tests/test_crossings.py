import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_summary_and_rows():
    summary, rows = crossings.parse_run("sampler", "cross_ss_hv_cold", read("crossings_sampler.log"))
    assert summary.endswith("pedestal_shift_mv=0.0003")
    assert rows == ["sampler_pedestal_shift, met on the schematic: 0.0003 mV (at most 0.05) at cross_ss_hv_cold"]


def test_other_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("sampler", "cross_ff_lv_hot", read("crossings_sampler.log"))


def test_simulator_error_fails():
    text = "macro cross_ff_lv_hot: ngspice: Error: Transient op failed; see run.log\n"
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("macro", "cross_ff_lv_hot", text)


def test_missing_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("noise", "cross_tt_hv_cool", "")


def test_garbled_row_fails():
    text = read("crossings_sampler.log").replace("row sampler_pedestal_shift,", "row sampler_pedestal_shift")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("sampler", "cross_ss_hv_cold", text)


def test_longer_corner_name_is_not_taken():
    text = read("crossings_sampler.log").replace("sampler cross_ss_hv_cold:", "sampler cross_ss_hv_cold_wide:")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("sampler", "cross_ss_hv_cold", text)


def test_macro_figures():
    summary, rows = crossings.parse_run("macro", "cross_ff_lv_hot", read("crossings_macro.log"))
    values = crossings.figures(summary)
    assert values["held_error_mv"] == "0.095726"
    assert values["zone_at_ready"] == "2"
    assert values["analog_power_uw"] == "7.8135"
    assert crossings.verdict(rows[0]) == (
        "held_error", "met on the schematic", "0.0957264 mV (at most 0.25) at cross_ff_lv_hot")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("held_error_mv=0.02, zone_at_ready")


def test_expected_zone():
    assert [crossings.expected_zone(temp) for temp in (-40, 9, 10, 27, 55, 56, 85)] == [
        "cold", "cold", "mid", "mid", "mid", "hot", "hot"]


def test_corners():
    corners = crossings.read_corners(os.path.join(CASES, "crossings_corners.toml"))
    assert corners == [
        ("cold_wcs", "ss, 1.32 V, -40 C, wcs passives", -40),
        ("warm_plain", "tt, 1.2 V, 27 C", 27),
        ("hot_mixed", "ff, 1.08 V, 85 C, res bcs, cap wcs, hbt typical", 85),
    ]


def test_corner_without_temperature_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_corners(os.path.join(CASES, "crossings_corners_garbled.toml"))


def macro_results(log, corner):
    return [("macro", corner) + crossings.parse_run("macro", corner, read(log))]


def test_report_all_met():
    corners = [("cross_ff_lv_hot", "ff, 1.08 V, 85 C, bcs passives", 85)]
    text = crossings.report(macro_results("crossings_macro.log", "cross_ff_lv_hot"), corners, "2026-01-02")
    assert "of 2026-01-02" in text
    line = next(line for line in text.splitlines() if line.startswith("``cross_ff_lv_hot``") and "0.095726" in line)
    assert line.split()[1:4] == ["hot", "hot", "0.095726"]
    assert "4 row verdicts, and 4 of them were met" in text
    assert "Rows not met" not in text


def test_report_lists_misses_and_failed_runs():
    corners = [("cross_ff_wcs_passives", "ff, 1.32 V, 85 C, wcs passives", 85),
               ("cross_ss_hv_cold", "ss, 1.32 V, -40 C, wcs passives", -40)]
    results = macro_results("crossings_macro_missed.log", "cross_ff_wcs_passives")
    results.append(("macro", "cross_ss_hv_cold", "failed: macro at cross_ss_hv_cold: no summary line in the output", []))
    text = crossings.report(results, corners, "2026-01-02")
    assert "4 row verdicts, and 2 of them were met" in text
    assert "- ``held_error`` missed on the schematic: 0.312571 mV (at most 0.25) at cross_ff_wcs_passives" in text
    assert "- macro at ``cross_ss_hv_cold``: macro at cross_ss_hv_cold: no summary line in the output" in text
    cold = next(line for line in text.splitlines() if line.startswith("``cross_ss_hv_cold``") and "failed" in line)
    assert cold.split()[1:3] == ["failed", "cold"]
