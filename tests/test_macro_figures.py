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
        "v(vctatp)": vctat, "v(vdetp)": vdet,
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


# ZONE CHANGE IN OPERATION

def synthetic_live(switch_us=34.6, errors=None, step_us=19.6, ready_us=19.14, legs=((1, 0), (1, 1)),
                   warm=(1, 0)):
    """Waveforms of an ideal macro as the zone_live testbench drives it: PD released at 0.5 us,
    SAMPLE falling at 1.5 us plus 10 us steps, the input sequence fixed, the legs switching at
    switch_us; errors are added to the samples read after the switch, counted from the first."""
    time = np.arange(0, 84.2e-6, STEP)
    pd = np.where(time < 0.5e-6, VDD, 0.0)
    ready = np.where(time >= ready_us * 1e-6, VDD, 0.0)
    test1 = np.where(time < step_us * 1e-6, VDD, 0.0)
    switched = time >= switch_us * 1e-6
    leg_b = np.where(switched, VDD * legs[1][0], VDD * legs[0][0])
    leg_c = np.where(switched, VDD * legs[1][1], VDD * legs[0][1])
    warm_trace = np.where(time >= step_us * 1e-6 + 0.1e-6, VDD * warm[1], VDD * warm[0])
    falls = [1.5e-6 + k * 10e-6 for k in range(9)]
    levels = [0.3, 0.3, 0.3, 0.5, 0.3, 0.5, 0.5, 0.1, 0.1]
    errors = errors or {}
    first = next(k for k, fall in enumerate(falls) if fall + 2.5e-6 > switch_us * 1e-6)
    sample = np.zeros_like(time)
    source = np.full_like(time, levels[0])
    vout = np.full_like(time, 0.9 * levels[0] + 0.02)
    for k, fall in enumerate(falls):
        sample[(time >= fall - 2.5e-6) & (time < fall)] = VDD
        hold = (time >= fall) & (time < fall + 7.5e-6)
        vout[hold] = 0.9 * levels[k] + 0.02 + errors.get(k - first, 0.0)
        if k + 1 < len(levels):
            source[time >= fall + 0.5e-6] = levels[k + 1]
    return {
        "time": time, "v(vout)": vout, "v(ready)": ready, "v(sample)": sample, "v(pd)": pd,
        "v(vsrc)": source, "v(test1)": test1, "v(xdut.b_on)": leg_b, "v(xdut.c_on)": leg_c,
        "v(xdut.warm)": warm_trace,
    }


def test_live_clean_change_known_answer():
    result = mf.live_figures(synthetic_live(), VDD)
    assert result["samples_after_switch"] == 5
    assert result["held_error_mv"] < 1e-6
    assert result["held_gain"] == pytest.approx(0.9, rel=1e-6)
    assert result["step_to_switch_us"] == pytest.approx(15.0, abs=0.02)
    assert result["switch_into_hold_us"] == pytest.approx(3.1, abs=0.02)
    assert result["switch_before_track_us"] == pytest.approx(4.4, abs=0.02)
    assert result["switch_in_hold"] == 1
    assert result["step_after_ready_us"] == pytest.approx(0.46, abs=0.02)
    assert (result["zone_before_step"], result["zone_after_switch"]) == (1, 0)
    assert (result["warm_before_step"], result["warm_at_switch"]) == (1, 0)
    assert result["step_to_flip_us"] == pytest.approx(0.1, abs=0.02)


def test_live_change_without_a_detector_flip_has_no_flip_time():
    result = mf.live_figures(synthetic_live(warm=(0, 0)), VDD)
    assert (result["warm_before_step"], result["warm_at_switch"]) == (0, 0)
    assert "step_to_flip_us" not in result


def test_live_zone_direction_is_not_swapped():
    result = mf.live_figures(synthetic_live(legs=((1, 1), (1, 0))), VDD)
    assert (result["zone_before_step"], result["zone_after_switch"]) == (0, 1)
    hot = mf.live_figures(synthetic_live(legs=((1, 0), (0, 0))), VDD)
    assert (hot["zone_before_step"], hot["zone_after_switch"]) == (1, 2)


def test_live_switch_in_track_is_reported():
    result = mf.live_figures(synthetic_live(switch_us=40.5), VDD)
    assert result["switch_in_hold"] == 0
    assert result["switch_into_hold_us"] == pytest.approx(9.0, abs=0.02)


def test_live_switch_a_sample_later_keeps_the_last_four():
    result = mf.live_figures(synthetic_live(switch_us=44.6, errors={0: 0.2e-3}), VDD)
    assert result["samples_after_switch"] == 4
    assert result["step_to_switch_us"] == pytest.approx(25.0, abs=0.02)
    assert result["held_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert result["held_error_0_mv"] == pytest.approx(0.2, abs=1e-6)


def test_live_endpoints_are_counted_from_the_end():
    # An error on the high endpoint tilts the line, so the 0.3 V sample shows half of it.
    result = mf.live_figures(synthetic_live(errors={2: 0.4e-3}), VDD)
    assert result["held_error_0_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert result["held_error_2_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["held_gain"] == pytest.approx(0.9 + 0.4e-3 / 0.4, rel=1e-6)


def test_live_switch_two_samples_later_fails():
    with pytest.raises(mf.FigureError):
        mf.live_figures(synthetic_live(switch_us=54.6), VDD)


def test_live_largest_error_wins_in_either_order():
    first = mf.live_figures(synthetic_live(errors={0: 0.3e-3, 3: -0.1e-3}), VDD)
    second = mf.live_figures(synthetic_live(errors={0: -0.1e-3, 3: 0.3e-3}), VDD)
    assert first["held_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert second["held_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert first["held_error_0_mv"] == pytest.approx(0.3, abs=1e-6)
    assert second["held_error_3_mv"] == pytest.approx(0.3, abs=1e-6)


def test_live_sample_read_before_the_switch_is_left_out():
    table = synthetic_live()
    hold = (table["time"] >= 31.5e-6) & (table["time"] < 34.5e-6)
    table["v(vout)"][hold] += 2e-3
    assert mf.live_figures(table, VDD)["held_error_mv"] < 1e-6


def test_live_legs_that_never_switch_fail():
    with pytest.raises(mf.FigureError):
        mf.live_figures(synthetic_live(legs=((1, 0), (1, 0))), VDD)


def test_live_switch_before_the_step_fails():
    with pytest.raises(mf.FigureError):
        mf.live_figures(synthetic_live(switch_us=19.4), VDD)


def test_live_step_before_ready_fails():
    with pytest.raises(mf.FigureError):
        mf.live_figures(synthetic_live(step_us=18.0), VDD)


def test_live_truncated_run_fails():
    table = synthetic_live(switch_us=44.6)
    keep = table["time"] < 80e-6
    with pytest.raises(mf.FigureError):
        mf.live_figures({name: values[keep] for name, values in table.items()}, VDD)


def test_live_round_trip_through_command_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "zone_live_waves.txt"
    write(synthetic_live(errors={2: -0.2e-3}), path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    mf.main(["macro_figures.py", "--live", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["held_error_mv"]) == pytest.approx(0.2, abs=1e-4)


def test_probe_without_a_net_fails():
    table = synthetic()
    table["v(vdetp)"] = np.zeros_like(table["time"])
    with pytest.raises(mf.FigureError, match="probe found no net"):
        mf.figures(table, VDD)


def synthetic_sampling(first_rise_us=7.25, ready_us=18.14, kicks=(), stop_us=62.5, period_us=10.0):
    """Wake-up with SAMPLE running: PD released at 5 us, VOUT 2 mV lower in track than in hold,
    each kick (time in us, size in V) decaying with 0.3 us."""
    time = np.arange(0, stop_us * 1e-6, STEP)
    pd = np.where(time < 5e-6, VDD, 0.0)
    phase = np.mod(time - first_rise_us * 1e-6, period_us * 1e-6)
    sample = np.where((time >= first_rise_us * 1e-6) & (phase < 2.5e-6), VDD, 0.0)
    vout = np.where(sample > 0, 0.298, 0.300)
    vout[time < 5e-6] = 0.0
    vout = np.convolve(vout, np.full(20, 1 / 20), mode="same")  # 0.2 us edges, as a buffer gives them
    for at_us, size in kicks:
        since = time - at_us * 1e-6
        vout = vout + np.where(since >= 0, size * np.exp(-np.clip(since, 0, None) / 0.3e-6), 0.0)
    ready = np.where(time >= 5e-6 + ready_us * 1e-6, VDD, 0.0)
    zone_high = time >= 15.14e-6
    legs = np.where(time >= 24.14e-6, 0.0, VDD)
    return {
        "time": time, "v(vout)": vout, "v(ready)": ready, "v(sample)": sample, "v(pd)": pd,
        "v(zone1)": np.where(zone_high, VDD, 0.0), "v(zone0)": np.zeros_like(time),
        "v(xdut.b_on)": np.zeros_like(time), "v(xdut.b_dump)": legs,
        "v(xdut.c_on)": np.zeros_like(time), "v(xdut.c_dump)": legs,
    }


def test_sampling_clean_wake_is_ready():
    result = mf.sampling_figures(synthetic_sampling(), VDD)
    assert result["wake_us"] == pytest.approx(18.14, abs=0.02)
    assert result["ready_unsettled_us"] == 0
    assert result["ready_in_track"] == 0
    assert result["zone_at_ready"] == 2
    assert result["reference_after_ready_us"] == pytest.approx(47.25 - 23.14, abs=0.02)


def test_sampling_kick_after_ready_known_answer():
    # 5 mV decaying with 0.3 us leaves the 0.25 mV band 0.3 x ln 20 = 0.899 us after the kick
    result = mf.sampling_figures(synthetic_sampling(kicks=((24.14, 5e-3),)), VDD)
    assert result["wake_us"] == pytest.approx(19.14 + 0.899, abs=0.02)
    assert result["settled_us"] == pytest.approx(19.14 + 0.899, abs=0.02)
    assert result["ready_unsettled_us"] == pytest.approx(0.899, abs=0.02)
    assert result["worst_after_ready_mv"] == pytest.approx(5.0, abs=0.01)
    assert result["leg_moves_after_ready"] == 2
    assert result["first_leg_move_us"] == pytest.approx(19.14, abs=0.02)


def test_sampling_kick_sign_does_not_matter():
    up = mf.sampling_figures(synthetic_sampling(kicks=((24.14, 5e-3),)), VDD)
    down = mf.sampling_figures(synthetic_sampling(kicks=((24.14, -5e-3),)), VDD)
    assert down["wake_us"] == pytest.approx(up["wake_us"], abs=1e-6)
    assert down["worst_after_ready_mv"] == pytest.approx(5.0, abs=0.01)


def test_sampling_kick_before_ready_is_the_wake_up():
    result = mf.sampling_figures(synthetic_sampling(kicks=((15.14, 5e-3),)), VDD)
    assert result["wake_us"] == pytest.approx(18.14, abs=0.02)
    assert result["settled_us"] == pytest.approx(10.14 + 0.899, abs=0.02)


def test_sampling_track_and_hold_levels_are_not_a_deviation():
    # VOUT differs by 2 mV between track and hold; only a comparison at the same phase passes
    result = mf.sampling_figures(synthetic_sampling(first_rise_us=2.25), VDD)
    assert result["wake_us"] == pytest.approx(18.14, abs=0.02)
    assert result["ready_in_track"] == 1


def test_sampling_largest_kick_wins_in_either_order():
    first = mf.sampling_figures(synthetic_sampling(kicks=((24.14, 5e-3), (30.0, -2e-3))), VDD)
    second = mf.sampling_figures(synthetic_sampling(kicks=((24.14, -2e-3), (30.0, 5e-3))), VDD)
    assert first["worst_after_ready_mv"] == pytest.approx(5.0, abs=0.01)
    assert second["worst_after_ready_mv"] == pytest.approx(5.0, abs=0.01)
    # the later kick ends the wake: 0.3 x ln 8 after 30 us for 2 mV, 0.3 x ln 20 for 5 mV
    assert first["wake_us"] == pytest.approx(25.0 + 0.624, abs=0.02)
    assert second["wake_us"] == pytest.approx(25.0 + 0.899, abs=0.02)


def test_sampling_run_too_short_after_ready_fails():
    with pytest.raises(mf.FigureError):
        mf.sampling_figures(synthetic_sampling(stop_us=50.0), VDD)


def test_sampling_irregular_sample_fails():
    table = synthetic_sampling()
    table["v(sample)"][(table["time"] > 37.5e-6) & (table["time"] < 38.5e-6)] = 0.0
    with pytest.raises(mf.FigureError):
        mf.sampling_figures(table, VDD)


def test_sampling_ready_that_never_rises_fails():
    with pytest.raises(mf.FigureError):
        mf.sampling_figures(synthetic_sampling(ready_us=80.0), VDD)


def test_sampling_round_trip_through_command_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "wake_sampling_waves.txt"
    write(synthetic_sampling(kicks=((24.14, 5e-3),)), path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    mf.main(["macro_figures.py", "--sampling", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_us"]) == pytest.approx(20.04, abs=0.02)


@pytest.mark.parametrize("make, column, required", [
    (synthetic_live, "v(test1)", mf.LIVE_REQUIRED),
    (synthetic_sampling, "v(xdut.c_dump)", mf.SAMPLING_REQUIRED),
])
def test_live_and_sampling_missing_column_fails(tmp_path, make, column, required):
    table = make()
    del table[column]
    path = tmp_path / "waves.txt"
    write(table, path)
    with pytest.raises(mf.FigureError):
        mf.read_table(str(path), required)
