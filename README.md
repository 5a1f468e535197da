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
 CLK, SAMPLE, PD, TRIM_TEST --[kayak_ctrl, sg13g2 cells]--TRACK, legs, TEST_LO/HI, PRECHARGE, READY, ZONE[1:0]
```

## Results

The figures below come from the clean-clone CI run of 2026-12-23 at commit 6a5d85e
(`.ci/run`, `signoff run` on both configurations; it passed, with the rows listed in
`signoff/pending` open). Every row of signoff/kayak_hold.toml simulates the schematic,
with the controller's synchronous core through its Verilator model in the macro and
zone_live benches and as transistor-level kit cells in the power and power-down benches.
The zone core is drawn (signoff/kh_zone.toml: DRC clean, LVS match, capacitance
extracted), but the macro still simulates its schematic.

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, -40 C) | Fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| held_error, every hold of the macro bench (mV) | < 0.25 | 0.0143 | 0.0156 | 0.0567 |
| wake, READY after PD falls (us) | < 20 | 18.14 | 18.14 | 18.14 |
| ready_unsettled_us | 0 | 0 | 0 | 0 |
| zone at READY (0 cold, 2 hot) | | 2 | 0 | 2 |
| power, two sampling periods after the wake-up (uW) | < 10 at typical | 5.39 | not run | 13.08 (stretch < 15) |
| powerdown_current at 85 C (uA) | < 0.5 | 0.039 | 0.0067 | 0.219 |
| noise, estimate from .noise plus kT/C (uV) | < 150 | 124.6 | 104.8 | 143.9 |
| phase margin cold / mid / hot (deg) | > 55 | 79.4 / 72.9 / 72.1 | 74.0 / 71.9 / 72.9 | 75.9 / 68.7 / 68.7 |
| sampler_pedestal_shift, 30 us against 2.5 us acquisition (mV) | < 0.05 | 0.0021 | 0.0003 | 0.0337 |
| zone_edges, worst of six cases (mV) | < 0.25 | 0.0287 | 0.0286 | 0.1139 |
| zone_live at 0 C / -40 C, samples after a live zone change (mV) | < 0.25 | 0.0059 / 0.0238 | 0.0061 / 0.0156 | 0.0009 / 0.0215 |

The criteria rows after a one-point trim at 27 C and 1.2 V (limit 8 C) are met on the
schematic at all five corners in that run, low / high: typical 3.88 / 2.12 C, slow
2.62 / 4.38 C, fast 6.63 / 2.54 C, skew_sf 4.12 / 3.12 C and skew_fs 3.16 / 1.63 C. Of
the 100 mismatch samples, 93 give figures; the low error reaches 8.20 C at fast and the
high error 13.25 C at skew_sf, one sample each, so the mismatch rows stay open. Of the
seven samples without figures, one found its high flip only at the warmest trim code,
and six stopped at a flip that ngspice's transient fallback could not pass (five at
skew_fs, one at slow). The schematic's npn13G2 instances carry one area error for all
their emitters, which overstates the mismatch (`doc/failures.rst`). The extracted core's criteria rows stay open, because its
devices carry other names than the schematic's and its npn13G2 lose `selft=0`. The
off-corner crossings (`make crossings`, `doc/crossings.rst`) met every row and a 2x
change of the detector's output stage moved the trips by up to 7.3 C
(`make output-stage`, `doc/output_stage.rst`), both on the circuits of 2026-12-22 and
not repeated since. The detector's crossing equation and its figures are in
`doc/zone_core.rst`.

The controller draws 0.63 uW of the typical power and 1.97 uW at fast. At typical and
fast the zone at READY is hot, because VCTAT still settles from below when the detector
is first read, and the debounce moves the zone in operation. Rows still open, and the
parts not built yet (the Python model, the controller's own bench, reset test and flow,
two of the planted faults and the datasheet), are listed in `signoff/pending` with
their reasons. The design failures met so far are in `doc/failures.rst`, and the design
review in `doc/design_review.rst`.

## Blocks

| Cell | Contents |
|---|---|
| kh_sampler | bootstrapped NMOS switch (0.8/0.13 um) with its clock booster, 1 pF boost and 4 pF hold capacitors (cap_cmim) |
| kh_ota | PMOS-input folded cascode with a slew boost, class-AB output, Cc 2 x 1.1 pF with the zero cancelled, unity-gain follower into 2 pF |
| kh_bias | IREF diode, legs A (2 x IREF), B (2 x IREF) and C (8 x IREF) steered at their drains, IZONE output (1 x IREF) |
| kh_zone | kh_ctat (npn13G2 diode fed by PMOS units, search ratios 7.1 and 1/9) and kh_detector (rail VDET, two PMOS-skewed inverters with sign-magnitude trims and hysteresis, level shifters), and a wake aid that pulls the zone gate line down while PRECHARGE is high |
| kayak_ctrl | SystemVerilog controller, 15 flip-flops on a rail switched off in power-down, synthesised to sg13g2 cells; its output cells, header and reset release are always transistors in simulation |

The OTA bias is 2, 4 or 12 x IREF into the OTA (hot, mid, cold), IREF being the chip's
reference current, 100 nA at 27 C. The benches model it as
IREF(T) = 100 nA x exp(1581 K x (1/300.15 K - 1/T)) from a source outside the supply.

## Simulation settings

Every deck runs with `method=gear reltol=1e-4 itl4=100 itl3=20 chgtol=1e-16`. The
controller's gate netlist stops with "timestep too small" at CLK edges without them
(`doc/failures.rst`). The macro testbench runs the controller's synchronous core as
its Verilator model and took 8.9 to 9.7 minutes a corner in the CI run at 6a5d85e, with
four simulations at once on eight cores; the power testbench, with every controller
cell as transistors, 27 minutes at typical and 20 at fast. That CI run took 278 CPU
minutes, over the budget of 180 (`doc/failures.rst`).
The power-down and zone_live testbenches add `noopiter`, without which their operating
points fail at ss, and the criteria testbench resets the netlist before every analysis
and runs every temperature sweep from the hot end. The kit computes junction areas and perimeters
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
