from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# kayak_hold's pins as the power testbench connects them; VDD goes to a source a block
PINS = {
    "VIN": "VIN", "VOUT": "VOUT", "IREF": "IREF", "SAMPLE": "SAMPLE", "CLK": "CLK", "PD": "PD",
    **{f"TRIM_{side}{bit}": "TRIM" for side in ("LO", "HI") for bit in range(5)},
    "TRIM_TEST1": "TEST", "TRIM_TEST0": "TEST", "READY": "READY", "ZONE1": "ZONE1", "ZONE0": "ZONE0",
    "VDDD": "VDDD", "VSS": "0",
}
SUPPLIES = {"XSAMPLER": "VDD_SAMPLER", "XOTA": "VDD_OTA", "XBIAS": "VDD_BIAS", "XZONE": "VDD_ZONE"}


def statements(text):
    """Element lines with continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def macro_instances():
    lines = statements((ROOT / "circuits" / "kayak_hold.spice").read_text())
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt kayak_hold"))
    stop = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start + 1:stop]


def mapped(line, pins):
    words = line.split()
    name = words[0]
    nets = words[1:-1] if name.upper().startswith("X") else words[1:3]
    tail = words[-1:] if name.upper().startswith("X") else words[3:]
    result = []
    for net in nets:
        if net == "VDD":
            if name not in SUPPLIES:
                raise AssertionError(f"{name} takes VDD but has no supply of its own in the power testbench")
            result.append(SUPPLIES[name])
        else:
            result.append(pins.get(net, net))
    return " ".join([name] + result + tail)


def test_power_bench_wires_the_macro_as_kayak_hold():
    bench = set(statements((ROOT / "benches" / "power.sp").read_text()))
    instances = macro_instances()
    assert len(instances) >= 10
    for line in instances:
        assert mapped(line, PINS) in bench, line


def test_a_changed_connection_is_seen():
    instances = macro_instances()
    changed = [line.replace("IOTA", "IOTB", 1) if line.startswith("XOTA") else line for line in instances]
    bench = set(statements((ROOT / "benches" / "power.sp").read_text()))
    assert any(mapped(line, PINS) not in bench for line in changed)


def test_a_block_on_vdd_without_its_own_source_fails():
    with pytest.raises(AssertionError):
        mapped("XNEW A B VDD VSS kh_new", PINS)
