# kayak-hold

kayak-hold is a power-gated sample-and-hold macro on IHP SG13G2 for the 10-bit SAR
monitor ADC of an optical-link transceiver. It tracks and holds a 0.1 to 0.5 V monitor
voltage at 100 kS/s from a 10 kOhm source into the SAR's 2 pF DAC, on one 1.2 V supply
(1.08 to 1.32 V) from -40 to 85 C. A bootstrapped NMOS switch samples onto a 4 pF MIM
capacitor and a subthreshold folded-cascode OTA buffers the held value. The OTA bias is
mirrored from the chip's reference current and stepped between three temperature zones
(3, 1 and 0.5 times the mid bias), which a CTAT voltage from an npn13G2 diode and two
PMOS-skewed inverters on a supply-independent rail pick out. The buffer so keeps its
settling when cold and stops wasting current when hot.

```
 VIN --10k--[kh_sampler: boot switch + Ch 4 pF]--VH--[kh_ota follower]--+-- VOUT (2 pF DAC)
                  ^ TRACK                                 ^ IOTA        |
 IREF --[kh_bias: IREF diode, legs A B C steered at drains]+   VINN <----+
              ^ B_ON/B_DUMP, C_ON/C_DUMP   \--IZONE--[kh_zone: kh_ctat + kh_detector on VDET]--WARM, HOT
 CLK, SAMPLE, PD, TRIM_TEST --[kayak_ctrl, sg13g2 cells]--TRACK, legs, TEST_LO/HI, READY, ZONE[1:0]
```

## Results

All figures are from the schematic (no block is drawn yet). The macro and power-down
figures come from the whole macro with the controller as transistor-level kit cells.
Each column comes from `signoff sim signoff/kayak_hold.toml BENCH --corner CORNER
--samples 0` runs of 2026-12-22 on these circuits (macro, powerdown, noise, stability,
criteria); the mismatch figures from `--samples 20` at each corner.

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, -40 C) | Fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| held_error (mV) | < 0.25 | 0.073 | not measured (open) | 0.071 |
| power (uW) | < 10 at typical | 6.09 | not measured | 11.94 (stretch < 15) |
| wake (us) | < 20 | 18.14 | not measured (open) | 18.14 |
| ready_unsettled_us | 0 | 0 | not measured (open) | 0 |
| powerdown_current at 85 C (uA) | < 0.5 | 0.144 | 0.017 | 0.920 (open) |
| noise, estimate (uV) | < 150 | 124.7 | 106.4 | 139.6 |
| phase margin cold / mid / hot (deg) | > 55 | 79.2 / 72.7 / 72.2 | 73.9 / 71.9 / 72.9 | 75.8 / 70.9 / 72.1 |
| criterion_low after trim (C) | < 8 | 1.21 | 4.75 | 5.82 |
| criterion_high after trim (C) | < 8 | 2.75 | 5.25 | 3.96 |
| criterion drift over 1.08 to 1.32 V, low / high (C) | reported | 2.47 / 2.44 | 2.50 / 2.50 | 2.12 / 2.11 |
| criteria with mismatch, 20 samples, low / high (C) | < 8 | 2.23 / 9.45, 20 samples (open) | 5.25 / 7.25 over 12 samples, 8 give no figure (open) | 6.80 / 7.23 over 19 samples, 1 flips at an end code (open) |

The held error excludes the first hold after the 30 us wake-up acquisition, which
is printed apart as `held_error_wake_mv` (0.135 mV typical, 0.295 mV fast), since
the row is defined after a 2.5 us acquisition. The controller draws 0.47 uW of the
typical power and 1.91 uW at fast. The criteria rows after trim are met at the three
corners, but the detector's output stage switches on the slow tail of the inverter's
low level, so the trim search is ill-conditioned: two typical mismatch samples land
9.1 and 9.5 C off, and a 1 TOhm shunt on every node moves the typical high criterion
from 2.75 to 7.91 C (`doc/failures.rst`). Rows still open, and the parts not built yet
(the Python model, the controller's own bench, reset test and flow, the drawn zone core
and the planted faults), are listed in `signoff/pending` with their reasons. The
design failures met so far are in `doc/failures.rst`, and the design review in
`doc/design_review.rst`.

## Blocks

| Cell | Contents |
|---|---|
| kh_sampler | bootstrapped NMOS switch (0.8/0.13 um) with its clock booster, 0.5 pF boost and 4 pF hold capacitors (cap_cmim) |
| kh_ota | PMOS-input folded cascode with a slew boost, class-AB output, Cc 2 x 1.1 pF with the zero cancelled, unity-gain follower into 2 pF |
| kh_bias | IREF diode, legs A (2 x IREF), B (2 x IREF) and C (8 x IREF) steered at their drains, IZONE output (1 x IREF) |
| kh_zone | kh_ctat (npn13G2 diode fed by PMOS units, search ratios 7.1 and 1/9) and kh_detector (rail VDET, two PMOS-skewed inverters with sign-magnitude trims and hysteresis, level shifters) |
| kayak_ctrl | SystemVerilog controller, 15 flip-flops, synthesised to 115 sg13g2 cells and simulated as transistors |

The OTA bias is 2, 4 or 12 x IREF into the OTA (hot, mid, cold), IREF being the chip's
reference current, 100 nA at 27 C. The benches model it as
IREF(T) = 100 nA x exp(1581 K x (1/300.15 K - 1/T)) from a source outside the supply.

## Simulation settings

Every deck runs with `method=gear reltol=1e-4 itl4=100 itl3=20 chgtol=1e-16`. The
controller's gate netlist stops with "timestep too small" at CLK edges without them
(`doc/failures.rst`). The macro testbench takes 35 to 48 minutes at typical and at
fast, most of it in the controller's 1,138 transistors. At slow it gives no figure
yet: its operating point with PD high fails in the CTAT npn13G2, and an earlier run
that got past it had not finished within the 100-minute limit.
The power-down testbench adds `noopiter`, without which its operating point fails at
ss/85 C, and the criteria testbench runs every temperature sweep from the hot end,
where its operating point converges at every corner. The kit computes junction areas and perimeters
from each device's width where the schematic leaves them at zero, and wire loads are
explicit capacitors marked as estimates.

## Running it

Simulate the whole macro at the typical corner and print its figures:

    make && signoff sim signoff/kayak_hold.toml macro --corner typical

Run the tests as CI does (build, unit tests, the pending list, then the whole
sign-off of every configuration in `signoff/`):

    make check

`signoff` is a required tool (the project's sign-off command, installed on the
machine); it is not part of this repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Rows not met yet stand in `signoff/pending`, and a run
with such rows ends in `SIGNOFF OPEN`.

Other tools: ngspice 45, Yosys with the sg13g2 Liberty files, Icarus Verilog, Python 3
with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.
