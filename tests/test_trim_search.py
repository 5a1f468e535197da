"""The trim search testbench's code steps and readings, run by ngspice on a synthetic output."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim_search.sp"
WAIT = 200e-6
START = 5e-6
SUPPLY = 1.2
SIDES = ("L", "H")


def control():
    """The deck's control section, whole, with every vector saved."""
    text = DECK.read_text()
    section = text[text.index(".control"):text.index(".endc")]
    assert "save v(out2)" in section
    return section.replace("save v(out2)", "save all")


def step_time(code):
    return START + (code + 15) * WAIT


def run(tmp_path, crit, output):
    """Runs the control section with OUT2 as the PWL output; returns printed figures, log, waves."""
    sources = "\n".join(f"V{side}{bit} {side}S{bit} 0 PWL(0 0)\nR{side}{bit} {side}S{bit} 0 10k"
                        for side in SIDES for bit in range(5))
    points = " ".join(f"{time:.9g} {value}" for time, value in output)
    waves = tmp_path / "waves.txt"
    columns = " ".join(f"v({side}s{bit})" for side in SIDES for bit in range(4, -1, -1))
    deck = (f"trim search readings on a synthetic output\n.param crit={crit} wait={WAIT} vdd={SUPPLY}\n"
            ".csparam crit_v={crit}\n.csparam wait_s={wait}\n.csparam supply={vdd}\n"
            f"{sources}\nVOUT OUT2 0 PWL({points})\nROUT OUT2 0 1k\n"
            f"{control()}wrdata {waves} {columns}\n.endc\n.end\n")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, flags=re.M)}
    data = np.loadtxt(waves) if waves.exists() else None
    return figures, log, data


def code_at(data, column, time):
    """Sign-magnitude code on the five lines of one side at a time."""
    bits = [np.interp(time, data[:, 0], data[:, 2 * (column + i) + 1]) for i in range(5)]
    assert all(min(abs(bit), abs(bit - SUPPLY)) < 1e-6 for bit in bits)
    high = [bit > SUPPLY / 2 for bit in bits]
    magnitude = 8 * high[1] + 4 * high[2] + 2 * high[3] + high[4]
    return -magnitude if high[0] else magnitude


@pytest.mark.parametrize("crit, stepped", [(1, 0), (2, 1)])
def test_searched_code_steps_up_from_minus_15_and_the_other_stays_at_0(tmp_path, crit, stepped):
    _, log, data = run(tmp_path, crit, [(0, 1.2)])
    assert data is not None, log
    for code in range(-15, 16):
        middle = step_time(code) + WAIT / 2 if code > -15 else 1e-6
        assert code_at(data, 5 * stepped, middle) == code
        assert code_at(data, 5 * (1 - stepped), middle) == 0
    # the step to -14 lies between 5 us + wait and 10 ns later
    assert code_at(data, 5 * stepped, step_time(-14) - 1e-9) == -15
    assert code_at(data, 5 * stepped, step_time(-14) + 11e-9) == -14


def test_high_search_known_answer(tmp_path):
    rise = START + 85.3e-6
    fall = step_time(-2) + 34e-6
    figures, log, _ = run(tmp_path, 2, [(0, 0), (rise, 0), (rise + 10e-9, 1.2), (fall, 1.2),
                                        (fall + 10e-9, 0)])
    assert figures["code_found"] == -2, log
    assert figures["entry_us"] == pytest.approx(85.3, abs=0.05)
    assert figures["flip_delay_us"] == pytest.approx(34.0, abs=0.05)
    assert figures["later_high_readings"] == 0


def test_low_search_known_answer_and_a_later_high_reading(tmp_path):
    fall = step_time(-4) + 107.6e-6
    again = step_time(3) + WAIT - 10e-6
    figures, log, _ = run(tmp_path, 1, [(0, 1.2), (fall, 1.2), (fall + 10e-9, 0), (again, 0),
                                        (again + 10e-9, 1.2), (again + 20e-6, 1.2), (again + 20.01e-6, 0)])
    assert figures["code_found"] == -4, log
    assert figures["entry_us"] == 0
    assert figures["flip_delay_us"] == pytest.approx(107.6, abs=0.05)
    assert figures["later_high_readings"] == 1


def test_fall_after_the_reading_counts_at_the_next_code(tmp_path):
    # a fall 1 us after the reading of code -4 is read at code -3
    fall = step_time(-3) - 2e-6
    figures, log, _ = run(tmp_path, 1, [(0, 1.2), (fall, 1.2), (fall + 10e-9, 0)])
    assert figures["code_found"] == -3, log
    assert figures["flip_delay_us"] == pytest.approx(-2.0, abs=0.05)


def test_no_code_reads_low(tmp_path):
    figures, log, _ = run(tmp_path, 1, [(0, 1.2)])
    assert figures["code_found"] == 16, log
    assert figures["flip_delay_us"] == -1
    assert "no code of the range reads low" in log


def test_output_low_throughout_fails_its_measurements(tmp_path):
    figures, log, _ = run(tmp_path, 2, [(0, 0)])
    assert "reads low at the first code" in log
    assert re.search(r"t_high.*fail|fail.*t_high", log, flags=re.I | re.S), log
