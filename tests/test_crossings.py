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
