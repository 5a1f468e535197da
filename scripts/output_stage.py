#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from crossings import table

CONFIG = "signoff/kayak_hold.toml"
DETECTOR = "circuits/kh_detector.spice"
BENCH = "benches/criteria.sp"
STAGE = ("XLOLIM", "XLOBUFP", "XLOBUFN", "XLOBUFD", "XHILIM", "XHIBUFP", "XHIBUFN", "XHIBUFD")
SCALES = {"nominal": 1.0, "half": 0.5, "double": 2.0}
CORNERS = ("typical", "slow", "fast")
CODES = ("low_code", "high_code")
TRIPS = ("low_rise_c", "low_fall_c", "high_rise_c", "high_fall_c")
MIN_WIDTH_UM = 0.15         # kit minimum for sg13_lv_nmos and sg13_lv_pmos
MOVE_LIMIT_C = 0.5
NO_TRIP = 1e8               # the bench prints 1e9 where a sweep never crossed
WIDTH = re.compile(r"(\bw=)([0-9.]+)u\b", re.IGNORECASE)


class StageError(Exception):
    pass


def scale_stage(text, scale, devices=STAGE):
    """The detector deck with the widths of the given instances scaled, lengths untouched."""
    found, lines = set(), []
    for line in text.splitlines(keepends=True):
        name = line.split(None, 1)[0] if line.strip() else ""
        if name.upper() in devices:
            widths = WIDTH.findall(line)
            if len(widths) != 1:
                raise StageError(f"{name}: expected one width in '{line.strip()}'")
            width = round(float(widths[0][1]) * scale, 6)
            if width < MIN_WIDTH_UM - 1e-9:
                raise StageError(f"{name}: {width:g} um is under the kit minimum of {MIN_WIDTH_UM} um")
            line = WIDTH.sub(lambda match: f"{match.group(1)}{width:g}u", line, count=1)
            found.add(name.upper())
        lines.append(line)
    missing = [device for device in devices if device not in found]
    if missing:
        raise StageError("not in the detector: " + ", ".join(missing))
    return "".join(lines)


def scratch_config(text, detector):
    """The sign-off configuration with the zone core's detector taken from another file."""
    pattern = re.compile(r'(\[\[cell\]\]\s*\nname = "kh_zone"\s*\nschematic = \[[^\]]*)"' +
                         re.escape(DETECTOR) + '"')
    result, count = pattern.subn(lambda match: f'{match.group(1)}"{detector}"', text)
    if count != 1:
        raise StageError(f"kh_zone's schematic list in {CONFIG} does not name {DETECTOR}")
    return result


def fixed_code_bench(text, low_code, high_code):
    """The criteria deck with the searched code positions replaced by fixed codes before the sweeps."""
    marker = "* TRIP POINTS\n"
    if text.count(marker) != 1 or text.count(".include ../") == 0:
        raise StageError(f"{BENCH} has no single '{marker.strip()}' section or no relative include")
    text = text.replace(".include ../", ".include " + os.path.abspath(".") + "/")
    fixed = f"set pos1 = {low_code + 15}\nset pos2 = {high_code + 15}\n\n"
    return text.replace(marker, fixed + marker)


def parse_run(bench, corner, text):
    """Codes and trips from the summary line of one `signoff sim` of the criteria testbench."""
    summary = None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner} ") or line.startswith(f"{bench} {corner}:"):
            if summary is not None:
                raise StageError(f"{bench} at {corner}: two summary lines")
            summary = line
        if "Error" in line and "ngspice" in line:
            raise StageError(f"{bench} at {corner}: {line.strip()}")
    if summary is None:
        raise StageError(f"{bench} at {corner}: no summary line in the output")
    _, colon, pairs = summary.partition(": ")
    if not colon:
        raise StageError(f"{bench} at {corner}: no figures in '{summary}'")
    pairs = re.sub(r" and \d+ more$", "", pairs)
    values = {}
    for pair in pairs.split(", "):
        name, equals, value = pair.partition("=")
        if name in CODES + TRIPS:
            try:
                values[name] = float(value)
            except ValueError:
                raise StageError(f"{bench} at {corner}: unreadable figure '{pair}'")
    missing = [name for name in CODES + TRIPS if name not in values]
    if missing:
        raise StageError(f"{bench} at {corner}: no " + ", ".join(missing))
    for name in TRIPS:
        if abs(values[name]) > NO_TRIP:
            raise StageError(f"{bench} at {corner}: {name} never crossed")
    for name in CODES:
        if values[name] != int(values[name]):
            raise StageError(f"{bench} at {corner}: {name} is not a whole code")
        values[name] = int(values[name])
    return values


def simulate(config, bench, corner, out):
    result = subprocess.run(
        ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out],
        capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(out + ".log", "w") as handle:
        handle.write(text)
    # signoff sim exits with 1 when a row of the bench is missed, which is a result here.
    missed = [line[4:] for line in text.splitlines() if line.startswith("row ") and ", missed" in line]
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise StageError(f"{bench} at {corner}: signoff sim exited with {result.returncode}")
    values = parse_run(bench, corner, text)
    values["missed"] = missed
    return values


def prepare(folder):
    """Detector copies and a configuration for each stage width, relative to the project root."""
    with open(DETECTOR) as handle:
        detector = handle.read()
    with open(CONFIG) as handle:
        config = handle.read()
    configs = {}
    for case, scale in SCALES.items():
        deck = os.path.join(folder, f"kh_detector_{case}.spice")
        with open(deck, "w") as handle:
            handle.write(scale_stage(detector, scale))
        path = os.path.join(folder, f"kayak_hold_{case}.toml")
        with open(path, "w") as handle:
            handle.write(scratch_config(config, os.path.relpath(deck)))
        configs[case] = path
    return configs


def add_fixed_bench(config, folder, case, corner, codes):
    with open(BENCH) as handle:
        bench = fixed_code_bench(handle.read(), *codes)
    deck = os.path.join(folder, f"criteria_{case}_{corner}_fixed.sp")
    with open(deck, "w") as handle:
        handle.write(bench)
    with open(config) as handle:
        text = handle.read()
    path = os.path.join(folder, f"kayak_hold_{case}_{corner}_fixed.toml")
    with open(path, "w") as handle:
        handle.write(text + f'\n[[bench]]\nname = "criteria_fixed"\ndeck = "{os.path.relpath(deck)}"\n')
    return path


def largest_move(results, fixed):
    """Largest absolute trip move against nominal, over every corner and width, with its place."""
    worst = (0.0, None)
    for (case, corner), values in results.items():
        if case == "nominal" or not isinstance(values, dict):
            continue
        nominal = results.get(("nominal", corner))
        if not isinstance(nominal, dict):
            continue
        own = fixed.get((case, corner), values)
        if not isinstance(own, dict):
            continue
        for name in TRIPS:
            move = own[name] - nominal[name]
            if abs(move) > abs(worst[0]):
                worst = (move, (case, corner, name))
    return worst


def report(results, fixed, times, date):
    def trip(case, corner, name, source=results):
        values = source.get((case, corner))
        if not isinstance(values, dict):
            return "failed"
        return f"{values[name]:.2f}"

    def move(case, corner, name, source=results):
        values, nominal = source.get((case, corner)), results.get(("nominal", corner))
        if not isinstance(values, dict) or not isinstance(nominal, dict):
            return "failed"
        return f"{values[name] - nominal[name]:+.2f}"

    lines = [
        "Output stage strength",
        "=====================",
        "",
        "Each criterion's output stage must switch near mid-rail of VDET, where the inverter has gain,",
        f"so that a 2x change of the stage's strength moves a trip by less than {MOVE_LIMIT_C} C.",
        "We checked this once, outside CI, by scaling the widths of the first stage of both criteria",
        "(" + ", ".join(f"``{device}``" for device in STAGE) + ") to half and to double, at the same",
        "lengths. The half widths stay at or above the kit minimum of 0.15 um. The criteria",
        "testbench ran on each copy at the typical, slow and fast corners, without mismatch samples.",
        "",
        f"Every figure is from the schematic, in ``make output-stage`` of {date}.",
        "",
        "Trips at the searched codes",
        "---------------------------",
        "",
        "The testbench's trim search runs on every copy, so a stage width can change the codes.",
        "The moves are against the nominal stage at the same corner, in C.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for case in SCALES:
            values = results.get((case, corner))
            codes = "failed" if not isinstance(values, dict) else f"{values['low_code']} / {values['high_code']}"
            row = [corner, case, codes]
            for name in TRIPS:
                text = trip(case, corner, name)
                if case != "nominal" and text != "failed":
                    text += f" ({move(case, corner, name)})"
                row.append(text)
            rows.append(row)
    lines += table(["Corner", "Stage", "Codes low / high", "Low rise (C)", "Low fall (C)",
                    "High rise (C)", "High fall (C)"], rows)

    lines += ["Trips at the nominal codes", "--------------------------", ""]
    if fixed:
        lines += [
            "Where a width changed a code, the testbench was run again on that copy with the",
            "nominal stage's codes at the same corner written over the searched ones before the",
            "trip sweeps. These moves show the stage's own effect, without the trim.",
            "",
        ]
        rows = []
        for (case, corner) in sorted(fixed, key=lambda key: (CORNERS.index(key[1]), key[0])):
            nominal = results[("nominal", corner)]
            row = [corner, case, f"{nominal['low_code']} / {nominal['high_code']}"]
            for name in TRIPS:
                text = trip(case, corner, name, fixed)
                if text != "failed":
                    text += f" ({move(case, corner, name, fixed)})"
                row.append(text)
            rows.append(row)
        lines += table(["Corner", "Stage", "Codes low / high", "Low rise (C)", "Low fall (C)",
                        "High rise (C)", "High fall (C)"], rows)
    else:
        lines += ["No width changed a code, so the moves above are at the nominal codes.", ""]

    lines += ["Result", "------", ""]
    failed = [f"{case} at {corner}: {values}" for source in (results, fixed)
              for (case, corner), values in source.items() if not isinstance(values, dict)]
    worst, place = largest_move(results, fixed)
    if place:
        case, corner, name = place
        basis = "at the nominal codes" if (case, corner) in fixed else "at the searched codes"
        verdict = "within" if abs(worst) < MOVE_LIMIT_C else "outside"
        lines.append(f"The largest move is {worst:+.2f} C ({name} at {corner}, {case} stage, {basis}),")
        lines.append(f"{verdict} the {MOVE_LIMIT_C} C that the architecture allows.")
    missed = [f"{case} at {corner}: ``{row}``" for source in (results, fixed)
              for (case, corner), values in source.items() if isinstance(values, dict)
              for row in values.get("missed", [])]
    if missed:
        lines += ["", "Rows of the criteria testbench missed on a copy:", ""] + [f"- {row}" for row in missed]
    if failed:
        lines += ["", "Runs that gave no figure:", ""] + [f"- {fail}" for fail in failed]
    lines += ["", "Each run took between {:.0f} and {:.0f} s.".format(min(times), max(times)) if times else
              "No run finished.", ""]
    return "\n".join(lines)


def run_case(configs, folder, case, corner, times):
    start = datetime.datetime.now()
    try:
        values = simulate(configs[case], "criteria", corner, os.path.join(folder, f"{case}_{corner}"))
    except StageError as error:
        values = f"failed: {error}"
    times.append((datetime.datetime.now() - start).total_seconds())
    return (case, corner), values


def run_fixed(config, folder, case, corner, times):
    start = datetime.datetime.now()
    try:
        values = simulate(config, "criteria_fixed", corner, os.path.join(folder, f"{case}_{corner}_fixed"))
    except StageError as error:
        values = f"failed: {error}"
    times.append((datetime.datetime.now() - start).total_seconds())
    return (case, corner), values


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/output_stage")
    parser.add_argument("-o", "--output", default="doc/output_stage.rst")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    os.makedirs(args.folder, exist_ok=True)
    try:
        configs = prepare(args.folder)
    except StageError as error:
        print(f"output_stage: {error}", file=sys.stderr)
        return 1

    times = []
    cases = [(case, corner) for corner in CORNERS for case in SCALES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda key: run_case(configs, args.folder, *key, times), cases))

    changed = []
    for (case, corner), values in results.items():
        nominal = results.get(("nominal", corner))
        if case == "nominal" or not isinstance(values, dict) or not isinstance(nominal, dict):
            continue
        codes = tuple(nominal[name] for name in CODES)
        if tuple(values[name] for name in CODES) != codes:
            changed.append((add_fixed_bench(configs[case], args.folder, case, corner, codes), case, corner))
    with ThreadPoolExecutor(args.jobs) as pool:
        fixed = dict(pool.map(lambda item: run_fixed(item[0], args.folder, item[1], item[2], times), changed))

    with open(args.output, "w") as handle:
        handle.write(report(results, fixed, times, datetime.date.today().isoformat()))
    failed = [f"{case} at {corner}" for source in (results, fixed)
              for (case, corner), values in source.items() if not isinstance(values, dict)]
    if failed:
        print("output_stage: no figure from " + ", ".join(failed), file=sys.stderr)
        return 1
    worst, _ = largest_move(results, fixed)
    if abs(worst) >= MOVE_LIMIT_C:
        print(f"output_stage: a trip moved {worst:+.2f} C", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
