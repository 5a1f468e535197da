#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

HOLD_READ_US = 2.5          # SAR reads the held value this long after the SAMPLE fall
SETTLE_BAND_MV = 0.25       # wake-up band around the value at the end of the wake window
READ_EDGE = 8              # counted CLK edge that takes the first detector reading
REQUIRED = ("time", "v(vout)", "v(ready)", "v(sample)", "v(pd)", "v(vsrc)", "i(vdd)", "i(vddd)",
            "v(zone1)", "v(zone0)", "v(xdut.xctrl.vddc)", "v(xdut.xctrl.reset_n)", "v(xdut.xctrl.clock)",
            "v(vctatp)", "v(vdetp)")
ZONES = {0: "cold", 1: "mid", 2: "hot"}
PROBE_LEAST_V = 0.2         # VCTAT and VDET lie well above this at every corner

# Input levels of the sampled sequence after the wake window; the endpoints are read
# only after repeated samples of the same level.
LEVELS = (0.5, 0.5, 0.1, 0.1, 0.3, 0.5, 0.3, 0.1, 0.5)
ENDPOINT_HIGH = 1
ENDPOINT_LOW = 3

# Zone change in operation. The samples read after the legs switch are the whole sequence,
# or its last LIVE_LEAST when the switch comes a sample later; the endpoints are the last
# samples of a repeated level, counted from the end.
LIVE_REQUIRED = ("time", "v(vout)", "v(ready)", "v(sample)", "v(pd)", "v(vsrc)", "v(test1)",
                 "v(xdut.b_on)", "v(xdut.c_on)", "v(xdut.warm)")
LIVE_LEVELS = (0.3, 0.5, 0.5, 0.1, 0.1)
LIVE_LEAST = 4
LIVE_HIGH_FROM_END = 3
LIVE_LOW_FROM_END = 1

# Wake-up with SAMPLE running and the input constant. VOUT is compared at every instant with
# its value at the same SAMPLE phase in the last whole sampling period of the run, which must
# start at least SAMPLING_AFTER_READY_US after READY.
SAMPLING_REQUIRED = ("time", "v(vout)", "v(ready)", "v(sample)", "v(pd)", "v(zone1)", "v(zone0)",
                     "v(xdut.b_on)", "v(xdut.b_dump)", "v(xdut.c_on)", "v(xdut.c_dump)")
SAMPLING_AFTER_READY_US = 20
PERIOD_TOLERANCE = 0.01


class FigureError(Exception):
    pass


def read_table(path, required=REQUIRED):
    if not os.path.isfile(path):
        raise FigureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"unreadable waveform file {path}: {error}")
    if data.size == 0 or data.shape[1] != len(header):
        raise FigureError(f"waveform file {path} has {data.shape[1] if data.size else 0} columns for {len(header)} names")
    names = [name.lower() for name in header]
    missing = [name for name in required if name not in names]
    if missing:
        raise FigureError(f"waveform file {path} lacks {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for i in idx:
        frac = (level - signal[i]) / (signal[i + 1] - signal[i])
        result.append(time[i] + frac * (time[i + 1] - time[i]))
    return result


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise FigureError(f"time {when * 1e6:.3f} us is outside the waveform")
    return float(np.interp(when, time, signal))


def pd_release(table, vdd):
    releases = crossings(table["time"], table["v(pd)"], vdd / 2, rising=False)
    if not releases:
        raise FigureError("PD is never released")
    return releases[0]


def ready_rise(table, vdd, release):
    rises = [t for t in crossings(table["time"], table["v(ready)"], vdd / 2, rising=True) if t > release]
    if not rises:
        raise FigureError("READY never rises")
    return rises[0]


def zone_pins(table, vdd, when):
    zone = 2 * (value_at(table["time"], table["v(zone1)"], when) > vdd / 2) \
        + (value_at(table["time"], table["v(zone0)"], when) > vdd / 2)
    if zone not in ZONES:
        raise FigureError(f"ZONE reads {zone} at READY, no zone")
    return zone


def wake(table, vdd):
    time, vout, ready = table["time"], table["v(vout)"], table["v(ready)"]
    release = pd_release(table, vdd)
    falls = [t for t in crossings(time, table["v(sample)"], vdd / 2, rising=False) if t > release]
    if not falls:
        raise FigureError("SAMPLE never falls after the release, so the wake window has no end")
    window_end = falls[0]
    final = value_at(time, vout, window_end)
    inside = (time > release) & (time <= window_end)
    outside = inside & (np.abs(vout - final) > SETTLE_BAND_MV * 1e-3)
    settled = release if not outside.any() else float(time[outside][-1])
    rises = [t for t in crossings(time, ready, vdd / 2, rising=True) if release < t < window_end]
    if not rises:
        raise FigureError("READY does not rise within the wake window")
    ready_at = rises[0]
    ready_high = inside & (ready > vdd / 2)
    early = ready_high & (np.abs(vout - final) > SETTLE_BAND_MV * 1e-3)
    steps = np.diff(time, prepend=time[0])
    result = {
        "wake_us": (max(ready_at, settled) - release) * 1e6,
        "ready_us": (ready_at - release) * 1e6,
        "settled_us": (settled - release) * 1e6,
        "ready_unsettled_us": float(np.sum(steps[early])) * 1e6,
        "window_end_us": window_end * 1e6,
    }
    result.update(controller_wake(table, vdd, release, ready_at, window_end))
    return result


def controller_wake(table, vdd, release, ready_at, window_end):
    """Rail return, reset release, counted edges, and the zone core at the first reading."""
    time = table["time"]

    def first(name, level, after):
        found = [t for t in crossings(time, table[name], level, rising=True) if t > after]
        if not found:
            raise FigureError(f"{name} never rises through {level:.3f} V after {after * 1e6:.3f} us")
        return found[0]

    rail = first("v(xdut.xctrl.vddc)", 0.9 * vdd, release)
    reset = first("v(xdut.xctrl.reset_n)", vdd / 2, release)
    edges = [t for t in crossings(time, table["v(xdut.xctrl.clock)"], vdd / 2, rising=True) if t > reset]
    if len(edges) < READ_EDGE:
        raise FigureError(f"{len(edges)} clock edges after the reset release, {READ_EDGE} needed")
    read = edges[READ_EDGE - 1]
    zone = zone_pins(table, vdd, min(ready_at + 0.1e-6, window_end))
    result = {
        "rail_90_us": (rail - release) * 1e6,
        "reset_release_us": (reset - release) * 1e6,
        "first_edge_us": (edges[0] - release) * 1e6,
        "read_edge_us": (read - release) * 1e6,
        "zone_at_ready": zone,
    }
    for name, node in (("vdet", "v(vdetp)"), ("vctat", "v(vctatp)")):
        settled = value_at(time, table[node], window_end)
        if settled < PROBE_LEAST_V:
            raise FigureError(f"{node} reads {settled:.3f} V at the end of the wake window, so its probe found no net")
        result[f"{name}_settled_v"] = settled
        result[f"{name}_read_error_mv"] = (value_at(time, table[node], read) - settled) * 1e3
    return result


def held_values(table, vdd, window_end):
    falls = [t for t in crossings(table["time"], table["v(sample)"], vdd / 2, rising=False)
             if t >= window_end - 1e-9]
    return read_samples(table, falls, LEVELS, "after the wake window")


def read_samples(table, falls, levels, where):
    """Held value at the SAR's read and input level of the sample that each fall starts."""
    time = table["time"]
    if len(falls) < len(levels):
        raise FigureError(f"{len(falls)} SAMPLE falls {where}, {len(levels)} needed")
    held, inputs = [], []
    for fall in falls[: len(levels)]:
        held.append(value_at(time, table["v(vout)"], fall + HOLD_READ_US * 1e-6))
        inputs.append(value_at(time, table["v(vsrc)"], fall - 1e-9))
    for level, source in zip(levels, inputs):
        if abs(level - source) > 1e-3:
            raise FigureError(f"input was {source:.4f} V where the sequence has {level} V")
    return np.array(inputs), np.array(held)


def endpoint_error(inputs, held, high=ENDPOINT_HIGH, low=ENDPOINT_LOW):
    low_in, high_in = inputs[low], inputs[high]
    if high_in - low_in <= 0:
        raise FigureError("endpoints are not in order")
    gain = (held[high] - held[low]) / (high_in - low_in)
    line = held[low] + gain * (inputs - low_in)
    errors = held - line
    return errors, gain


def average(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise FigureError("no samples in the power window")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures(table, vdd):
    result = wake(table, vdd)
    window_end = result.pop("window_end_us") * 1e-6
    inputs, held = held_values(table, vdd, window_end)
    errors, gain = endpoint_error(inputs, held)
    result["held_error_mv"] = float(np.max(np.abs(errors))) * 1e3
    result["held_gain"] = gain
    for index, error in enumerate(errors):
        result[f"held_error_{index}_mv"] = float(error) * 1e3
    stop = window_end + len(LEVELS) * 10e-6
    if stop > table["time"][-1] + 1e-9:
        raise FigureError("the waveform ends before the last sampling period")

    # The controller's core runs as a Verilator model here, so VDDD carries only its edge
    # cells and rail; the power testbench gives the power rows.
    analog = -average(table["time"], table["i(vdd)"], window_end, stop) * vdd
    edge = -average(table["time"], table["i(vddd)"], window_end, stop) * vdd
    result["analog_power_uw"] = analog * 1e6
    result["controller_edge_power_uw"] = edge * 1e6
    return result


def leg_zone(table, vdd, when):
    """Zone set by the leg selects: B and C on is cold, B alone mid, neither hot."""
    leg_b = value_at(table["time"], table["v(xdut.b_on)"], when) > vdd / 2
    leg_c = value_at(table["time"], table["v(xdut.c_on)"], when) > vdd / 2
    if leg_c and not leg_b:
        raise FigureError(f"leg C without leg B at {when * 1e6:.3f} us, no zone")
    return 0 if leg_c else 1 if leg_b else 2


def live_figures(table, vdd):
    time = table["time"]
    release = pd_release(table, vdd)
    ready_at = ready_rise(table, vdd, release)

    # TRIM STEP AND LEG SWITCH
    steps = sorted(crossings(time, table["v(test1)"], vdd / 2, rising=False)
                   + crossings(time, table["v(test1)"], vdd / 2, rising=True))
    if not steps:
        raise FigureError("the trim step is not in the waveform")
    step = steps[0]
    if step < ready_at:
        raise FigureError(f"the trim step at {step * 1e6:.3f} us comes before READY")
    switches = [t for name in ("v(xdut.b_on)", "v(xdut.c_on)") for rising in (True, False)
                for t in crossings(time, table[name], vdd / 2, rising) if t > ready_at]
    if not switches or min(switches) < step:
        raise FigureError("the legs do not switch after the trim step" if not switches
                          else "the legs switch between READY and the trim step")
    switch = min(switches)

    # PLACE IN THE SAMPLING CYCLE
    falls = crossings(time, table["v(sample)"], vdd / 2, rising=False)
    before = [t for t in falls if t <= switch]
    if not before:
        raise FigureError("no SAMPLE fall before the leg switch")
    tracks = [t for t in crossings(time, table["v(sample)"], vdd / 2, rising=True) if t > switch]
    if not tracks:
        raise FigureError("SAMPLE does not rise after the leg switch")
    in_hold = value_at(time, table["v(sample)"], switch) < vdd / 2
    result = {
        "ready_us": (ready_at - release) * 1e6,
        "step_after_ready_us": (step - ready_at) * 1e6,
        "step_to_switch_us": (switch - step) * 1e6,
        "switch_into_hold_us": (switch - before[-1]) * 1e6,
        "switch_before_track_us": (tracks[0] - switch) * 1e6,
        "switch_in_hold": int(in_hold),
        "zone_before_step": leg_zone(table, vdd, step),
        "zone_after_switch": leg_zone(table, vdd, min(switch + 1e-6, time[-1])),
        "warm_before_step": int(value_at(time, table["v(xdut.warm)"], step) > vdd / 2),
        "warm_at_switch": int(value_at(time, table["v(xdut.warm)"], switch) > vdd / 2),
    }
    flips = [t for rising in (True, False) for t in crossings(time, table["v(xdut.warm)"], vdd / 2, rising)
             if step < t <= switch]
    if flips:
        result["step_to_flip_us"] = (min(flips) - step) * 1e6

    # HELD VALUES READ AFTER THE SWITCH
    # A sample whose read comes before the switch belongs to the old zone and is left out.
    after = [t for t in falls if t + HOLD_READ_US * 1e-6 > switch
             and t + HOLD_READ_US * 1e-6 <= time[-1]]
    if not LIVE_LEAST <= len(after) <= len(LIVE_LEVELS):
        raise FigureError(f"{len(after)} samples read after the leg switch, "
                          f"{LIVE_LEAST} to {len(LIVE_LEVELS)} expected")
    inputs, held = read_samples(table, after, LIVE_LEVELS[-len(after):], "read after the leg switch")
    errors, gain = endpoint_error(inputs, held, len(after) - LIVE_HIGH_FROM_END,
                                  len(after) - LIVE_LOW_FROM_END)
    result["samples_after_switch"] = len(after)
    result["held_error_mv"] = float(np.max(np.abs(errors))) * 1e3
    result["held_gain"] = gain
    for index, error in enumerate(errors):
        result[f"held_error_{index}_mv"] = float(error) * 1e3
    return result


def sampling_figures(table, vdd):
    time, vout, ready = table["time"], table["v(vout)"], table["v(ready)"]
    release = pd_release(table, vdd)
    ready_at = ready_rise(table, vdd, release)

    # REFERENCE PERIOD
    starts = [t for t in crossings(time, table["v(sample)"], vdd / 2, rising=True) if t > release]
    if len(starts) < 2:
        raise FigureError(f"SAMPLE rises {len(starts)} times after the release, no sampling period")
    periods = np.diff(starts)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > PERIOD_TOLERANCE * period):
        raise FigureError("SAMPLE is not periodic after the release")
    whole = [t for t in starts if t + period <= time[-1]]
    if not whole or whole[-1] < ready_at + SAMPLING_AFTER_READY_US * 1e-6:
        raise FigureError(f"the last whole sampling period starts less than {SAMPLING_AFTER_READY_US} us "
                          "after READY")
    reference = whole[-1]

    # DEVIATION FROM THE SAME PHASE
    inside = (time > release) & (time < reference)
    when = time[inside]
    deviation = vout[inside] - np.interp(reference + np.mod(when - reference, period), time, vout)
    outside = np.abs(deviation) > SETTLE_BAND_MV * 1e-3
    settled = float(when[outside][-1]) if outside.any() else release
    steps = np.diff(time, prepend=time[0])[inside]
    early = outside & (ready[inside] > vdd / 2)
    after = when >= ready_at

    zone = zone_pins(table, vdd, ready_at + 0.1e-6)
    moves = sorted(t for name in ("v(xdut.b_on)", "v(xdut.b_dump)", "v(xdut.c_on)", "v(xdut.c_dump)")
                   for rising in (True, False) for t in crossings(time, table[name], vdd / 2, rising)
                   if ready_at < t < reference)
    result = {
        "wake_us": (max(ready_at, settled) - release) * 1e6,
        "ready_us": (ready_at - release) * 1e6,
        "settled_us": (settled - release) * 1e6,
        "ready_unsettled_us": float(np.sum(steps[early])) * 1e6,
        "worst_after_ready_mv": float(np.max(np.abs(deviation[after]))) * 1e3,
        "ready_in_track": int(value_at(time, table["v(sample)"], ready_at) > vdd / 2),
        "reference_after_ready_us": (reference - ready_at) * 1e6,
        "zone_at_ready": zone,
        "leg_moves_after_ready": len(moves),
    }
    if moves:
        result["first_leg_move_us"] = (moves[0] - release) * 1e6
    return result


def main(argv):
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--live", action="store_true", help="zone change in operation (zone_live testbench)")
    mode.add_argument("--sampling", action="store_true", help="wake-up with SAMPLE running (wake_sampling testbench)")
    parser.add_argument("waves", nargs="?")
    args = parser.parse_args(argv[1:])
    if args.live:
        default, required, measure = "zone_live_waves.txt", LIVE_REQUIRED, live_figures
    elif args.sampling:
        default, required, measure = "wake_sampling_waves.txt", SAMPLING_REQUIRED, sampling_figures
    else:
        default, required, measure = "macro_waves.txt", REQUIRED, figures
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise FigureError("SIGNOFF_VDD is not set")
    result = measure(read_table(path, required), vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"macro_figures: {error}", file=sys.stderr)
        sys.exit(1)
