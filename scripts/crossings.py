#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "crossings/kayak_hold_crossings.toml"
BENCHES = ("sampler", "stability", "noise", "powerdown", "macro")
ZONES = {"0": "cold", "1": "mid", "2": "hot"}
LOW_CRITERION_C = 10        # design points of the zone detector
HIGH_CRITERION_C = 55
ROW = re.compile(r"row (\w[\w.+-]*), ([a-z ]+): (.+)")
MET = ("met", "met on the schematic", "measured", "measured on the schematic")


class CrossingError(Exception):
    pass


def read_corners(path):
    """Names and short descriptions of the crossings, in the order of the configuration."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{path} defines no corner")
    result = []
    for corner in corners:
        try:
            words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
        except KeyError as error:
            raise CrossingError(f"corner {corner.get('name', '?')} in {path} lacks {error}")
        passives = {corner.get(kind, "typical") for kind in ("res", "cap", "hbt")}
        if passives != {"typical"}:
            words.append(f"{passives.pop()} passives" if len(passives) == 1 else
                         ", ".join(f"{kind} {corner.get(kind, 'typical')}" for kind in ("res", "cap", "hbt")))
        result.append((corner["name"], ", ".join(words), corner["temp"]))
    return result


def expected_zone(temp):
    if temp < LOW_CRITERION_C:
        return "cold"
    if temp > HIGH_CRITERION_C:
        return "hot"
    return "mid"


def parse_run(bench, corner, text):
    """Summary figures and row verdicts from the output of one `signoff sim`."""
    summary, rows = None, []
    for line in text.splitlines():
        if re.match(rf"{re.escape(bench)} {re.escape(corner)}[ :]", line):
            head, _, figures = line.partition(": ")
            if not figures:
                raise CrossingError(f"{bench} at {corner}: no figures in '{line}'")
            summary = figures
        elif line.startswith("row "):
            if not ROW.fullmatch(line):
                raise CrossingError(f"{bench} at {corner}: unreadable row '{line}'")
            rows.append(line[4:])
    if summary is None:
        raise CrossingError(f"{bench} at {corner}: no summary line in the output")
    if "ngspice" in summary and "Error" in summary:
        raise CrossingError(f"{bench} at {corner}: {summary}")
    return summary, rows


def figures(summary):
    """The name=value pairs of a summary line, values kept as printed."""
    result = {}
    for pair in summary.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not name or not value:
            raise CrossingError(f"unreadable figure '{pair}'")
        result[name] = value
    return result


def verdict(row):
    """Name, status and the rest of a row line without its 'row ' prefix."""
    match = ROW.fullmatch("row " + row)
    if not match:
        raise CrossingError(f"unreadable row '{row}'")
    return match.groups()


def run(bench, corner, folder):
    out = os.path.join(folder, f"{bench}_{corner}")
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
        capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(out + ".log", "w") as handle:
        handle.write(text)
    try:
        return (bench, corner) + parse_run(bench, corner, text)
    except CrossingError as error:
        return bench, corner, f"failed: {error}", []


def table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{str(cell):<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def report(results, corners, date):
    runs = {(bench, corner): (summary, rows) for bench, corner, summary, rows in results}

    def figure(bench, corner, *names):
        summary, _ = runs.get((bench, corner), ("failed: not run", []))
        if summary.startswith("failed"):
            return "failed"
        values = figures(summary)
        return " / ".join(values.get(name, "none") for name in names)

    lines = [
        "Crossings",
        "=========",
        "",
        "The macro was simulated once, outside CI, at off-corner crossings that the supply,",
        "temperature and passive ranges allow. The benches sampler, stability, noise, powerdown",
        f"and macro ran through ``signoff sim`` at every crossing of ``{CONFIG}``,",
        "and the rows of ``signoff/kayak_hold.toml`` were judged there as at the sign-off corners.",
        "",
        f"Every figure is from the schematic, in ``make crossings`` of {date}. The zone core is",
        "simulated as its schematic too. The macro bench runs the detector live and the",
        "controller's synchronous core as its Verilator model, so the zone at READY is the one",
        "that the macro chose itself. The power-down bench always runs at 85 C, with the",
        "crossing's process, supply and passives.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += table(["Crossing", "Process, supply, temperature, passives"],
                   [[f"``{name}``", words] for name, words, _ in corners])

    lines += ["Macro with the live detector", "-" * 28, ""]
    lines += [
        "The held error is the largest deviation from the endpoint fit over the nine holds.",
        "The power is the mean over the sampling periods after the wake window, from VDD for the",
        "analog blocks and from VDDD for the controller's edge cells (its core is the model).",
        "",
    ]
    macro = []
    for name, _, temp in corners:
        zone = figure("macro", name, "zone_at_ready")
        macro.append([f"``{name}``", ZONES.get(zone, zone), expected_zone(temp),
                      figure("macro", name, "held_error_mv"), figure("macro", name, "wake_us"),
                      figure("macro", name, "ready_unsettled_us"), figure("macro", name, "analog_power_uw"),
                      figure("macro", name, "controller_edge_power_uw")])
    lines += table(["Crossing", "Zone at READY", "Zone by design", "Held error (mV)", "Wake (us)",
                    "READY unsettled (us)", "Analog (uW)", "Edge cells (uW)"], macro)

    lines += ["Block benches", "-------------", ""]
    blocks = [[f"``{name}``", figure("sampler", name, "pedestal_shift_mv"),
               figure("stability", name, "pm_cold_deg", "pm_mid_deg", "pm_hot_deg"),
               figure("noise", name, "noise_uv"), figure("powerdown", name, "supply_ua")]
              for name, _, _ in corners]
    lines += table(["Crossing", "Pedestal shift (mV)", "Phase margin cold / mid / hot (deg)",
                    "Noise, zone in use (uV)", "Power-down at 85 C (uA)"], blocks)

    lines += ["Rows", "----", ""]
    missed, failed, count = [], [], 0
    for bench in BENCHES:
        for name, _, _ in corners:
            summary, rows = runs.get((bench, name), ("failed: not run", []))
            if summary.startswith("failed"):
                failed.append(f"{bench} at ``{name}``: {summary[len('failed: '):]}")
            for row in rows:
                count += 1
                row_name, status, rest = verdict(row)
                if status not in MET:
                    missed.append(f"``{row_name}`` {status}: {rest}")
    lines.append(f"The benches printed {count} row verdicts, and {count - len(missed)} of them were met.")
    if missed:
        lines += ["", "Rows not met:", ""] + [f"- {miss}" for miss in missed]
    if failed:
        lines += ["", "Runs that gave no figure:", ""] + [f"- {fail}" for fail in failed]
    lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("-o", "--output", default="doc/crossings.rst")
    args = parser.parse_args(argv)
    corners = read_corners(CONFIG)
    os.makedirs(args.folder, exist_ok=True)
    cases = [(bench, corner) for bench in BENCHES for corner, _, _ in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, args.folder), cases))
    with open(args.output, "w") as handle:
        handle.write(report(results, corners, datetime.date.today().isoformat()))
    failed = [f"{bench} at {corner}" for bench, corner, summary, _ in results if summary.startswith("failed")]
    if failed:
        print("crossings: no figure from " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
