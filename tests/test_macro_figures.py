import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_figures as mf  # noqa: E402

VDD = 1.2
STEP = 10e-9


def synthetic(ready_us=18.0, settle_us=16.0, errors=None, droop_after_read=0.0, zone=(0, 1),
              rail_ns=10.0, reset_ns=50.0, vdet_tau_us=2.0):
    """Waveforms of an ideal macro: PD released at 5 us, wake window to 35 us, then LEVELS."""
    time = np.arange(0, 130e-6, STEP)
    pd = np.where(time < 5e-6, VDD, 0.0)
    since = np.clip(time - 5e-6, 0.0, None)
    rail = np.where(time < 5e-6, 0.0, VDD * np.clip(since / (rail_ns * 1e-9 / 0.9), 0.0, 1.0))
    reset = np.where(time < 5e-6 + reset_ns * 1e-9, 0.0, VDD)
    clock = np.where((time < 5e-6) | (((time - 0.137e-6) % 1e-6) < 0.5e-6), VDD, 0.0)
    vdet = 0.9 + 10e-3 * np.exp(-since / (vdet_tau_us * 1e-6))
    vctat = 0.5 - 4e-3 * np.exp(-since / 1e-6)
    sample = np.zeros_like(time)
    sample[(time >= 5e-6) & (time < 35e-6)] = VDD
    source = np.full_like(time, 0.5)
    vout = np.zeros_like(time)
    errors = errors or {}
    # wake: VOUT is 1 mV below its tracked value until settle_us after release
    wake_window = (time >= 5e-6) & (time < 35e-6)
    tracked = 0.9 * 0.5 + 0.02
    vout[wake_window] = np.where(time[wake_window] < 5e-6 + settle_us * 1e-6, tracked - 1e-3, tracked)
    ready = np.where(time >= 5e-6 + ready_us * 1e-6, VDD, 0.0)
    for index, level in enumerate(mf.LEVELS):
        fall = 35e-6 + index * 10e-6
        hold = (time >= fall) & (time < fall + 7.5e-6)
        track = (time >= fall + 7.5e-6) & (time < fall + 10e-6)
        sample[track] = VDD
        # held value 0.9 x input + 20 mV with an injected error, drooping after the read
        held = 0.9 * level + 0.02 + errors.get(index, 0.0)
        vout[hold] = held - droop_after_read * (time[hold] > fall + 2.6e-6)
        next_level = mf.LEVELS[index + 1] if index + 1 < len(mf.LEVELS) else level
        source[time >= fall + 0.5e-6] = next_level
        vout[track] = 0.9 * next_level + 0.02
    zone_high = time >= 5e-6 + 12e-6
    return {
        "time": time, "v(vout)": vout, "v(ready)": ready, "v(sample)": sample, "v(pd)": pd,
        "v(vsrc)": source, "i(vdd)": np.full_like(time, -5e-6), "i(vddd)": np.full_like(time, -0.5e-6),
        "v(zone1)": np.where(zone_high, VDD * zone[0], 0.0), "v(zone0)": np.where(zone_high, VDD * zone[1], 0.0),
        "v(xdut.xctrl.vddc)": rail, "v(xdut.xctrl.reset_n)": reset, "v(xdut.xctrl.clock)": clock,
        "v(xdut.xzone.vctat)": vctat, "v(xdut.xzone.xdet.vdet)": vdet,
    }


def write(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_clean_macro_has_no_held_error():
    result = mf.figures(synthetic(), VDD)
    assert result["held_error_mv"] < 1e-6
    assert result["held_gain"] == pytest.approx(0.9, rel=1e-6)


def test_injected_error_is_found_against_the_endpoint_line():
    result = mf.figures(synthetic(errors={4: 0.3e-3}), VDD)
    assert result["held_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert result["held_error_4_mv"] == pytest.approx(0.3, abs=1e-6)


def test_largest_error_wins_in_either_order():
    first = mf.figures(synthetic(errors={2: 0.2e-3, 7: -0.4e-3}), VDD)
    second = mf.figures(synthetic(errors={2: -0.4e-3, 7: 0.2e-3}), VDD)
    assert first["held_error_mv"] == pytest.approx(0.4, abs=1e-6)
    assert second["held_error_mv"] == pytest.approx(0.4, abs=1e-6)


def test_incomplete_settling_hidden_by_alternation_is_seen():
    # 0.1 V read after 0.5 V sits 4 mV high; the repeated endpoints do not share it
    result = mf.figures(synthetic(errors={2: 4e-3}), VDD)
    assert result["held_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_held_value_is_read_at_2p5_us_into_hold_not_later():
    result = mf.figures(synthetic(droop_after_read=5e-3), VDD)
    assert result["held_error_mv"] < 1e-6


def test_wake_takes_the_later_of_ready_and_settling():
    late_ready = mf.figures(synthetic(ready_us=18.0, settle_us=16.0), VDD)
    late_settle = mf.figures(synthetic(ready_us=16.0, settle_us=18.0), VDD)
    assert late_ready["wake_us"] == pytest.approx(18.0, abs=0.02)
    assert late_settle["wake_us"] == pytest.approx(18.0, abs=0.02)
    assert late_ready["ready_unsettled_us"] == pytest.approx(0.0, abs=0.02)
    assert late_settle["ready_unsettled_us"] == pytest.approx(2.0, abs=0.02)


def test_supplies_are_reported_apart():
    result = mf.figures(synthetic(), VDD)
    assert result["analog_power_uw"] == pytest.approx(6.0, rel=1e-3)
    assert result["controller_edge_power_uw"] == pytest.approx(0.6, rel=1e-3)


def test_round_trip_through_file(tmp_path):
    path = tmp_path / "macro_waves.txt"
    write(synthetic(errors={6: -0.27e-3}), path)
    result = mf.figures(mf.read_table(str(path)), VDD)
    assert result["held_error_mv"] == pytest.approx(0.27, abs=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mf.FigureError):
        mf.read_table(str(tmp_path / "absent.txt"))


def test_missing_column_fails(tmp_path):
    table = synthetic()
    del table["v(ready)"]
    path = tmp_path / "macro_waves.txt"
    write(table, path)
    with pytest.raises(mf.FigureError):
        mf.read_table(str(path))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "macro_waves.txt"
    write(synthetic(), path)
    with open(path, "a") as handle:
        handle.write("1.0 nan-ish garbage\n")
    with pytest.raises(mf.FigureError):
        mf.read_table(str(path))


def test_truncated_run_fails():
    table = synthetic()
    keep = table["time"] < 100e-6
    with pytest.raises(mf.FigureError):
        mf.figures({name: values[keep] for name, values in table.items()}, VDD)


def test_ready_that_never_rises_fails():
    table = synthetic()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(mf.FigureError):
        mf.figures(table, VDD)


def test_hold_after_the_wake_window_counts():
    first = mf.figures(synthetic(errors={0: 0.5e-3, 6: 0.1e-3}), VDD)
    second = mf.figures(synthetic(errors={0: 0.1e-3, 6: -0.5e-3}), VDD)
    assert first["held_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert second["held_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert "held_error_wake_mv" not in first


# CONTROLLER WAKE-UP

def test_rail_reset_and_edges_known_answer():
    result = mf.figures(synthetic(rail_ns=20.0, reset_ns=60.0), VDD)
    assert result["rail_90_us"] == pytest.approx(0.020, abs=0.008)
    assert result["reset_release_us"] == pytest.approx(0.060, abs=0.012)
    assert result["first_edge_us"] == pytest.approx(0.137, abs=0.01)
    assert result["read_edge_us"] == pytest.approx(7.137, abs=0.01)


def test_reset_after_an_edge_moves_the_count():
    result = mf.figures(synthetic(reset_ns=200.0), VDD)
    assert result["first_edge_us"] == pytest.approx(1.137, abs=0.01)
    assert result["read_edge_us"] == pytest.approx(8.137, abs=0.01)


def test_zone_core_error_at_the_first_reading():
    result = mf.figures(synthetic(vdet_tau_us=2.0), VDD)
    assert result["vdet_read_error_mv"] == pytest.approx(10 * np.exp(-7.137 / 2.0), rel=1e-2)
    assert result["vctat_read_error_mv"] == pytest.approx(-4 * np.exp(-7.137), rel=2e-2)
    assert result["vdet_settled_v"] == pytest.approx(0.9, abs=1e-6)


def test_zone_at_ready_in_bit_order():
    assert mf.figures(synthetic(zone=(0, 0)), VDD)["zone_at_ready"] == 0
    assert mf.figures(synthetic(zone=(0, 1)), VDD)["zone_at_ready"] == 1
    assert mf.figures(synthetic(zone=(1, 0)), VDD)["zone_at_ready"] == 2
    with pytest.raises(mf.FigureError):
        mf.figures(synthetic(zone=(1, 1)), VDD)


def test_reset_never_released_fails():
    table = synthetic()
    table["v(xdut.xctrl.reset_n)"] = np.zeros_like(table["time"])
    with pytest.raises(mf.FigureError):
        mf.figures(table, VDD)
