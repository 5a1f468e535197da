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

The figures below come from the clean-clone CI run of 2026-12-24 at commit 01ef70a
(`.ci/run` with an empty HOME, `signoff run` on both configurations). It passed in 43
minutes on eight cores with 163 CPU minutes of user time, under the budget of 180;
kayak_hold ended SIGNOFF OPEN with only the rows of `signoff/pending` failing, and
kh_zone ended SIGNOFF PASS. Every bench that holds the zone core simulates its drawn
layout, extracted (capacitance only, npn13G2 units merged, `make extracted`); kh_sampler,
kh_ota and kh_bias are schematics with estimated wire loads. The controller's
synchronous core runs as its Verilator model in the macro, wake_sampling and zone_live
benches and as transistor-level kit cells in the power and power-down benches.

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Slow (ss, 1.08 V, -40 C) | Fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| held_error, every hold of the macro bench (mV) | < 0.25 | 0.0141 | 0.0156 | 0.0570 |
| wake with SAMPLE running, READY in a hold / in a track phase (us) | < 20 | 30.21 / 35.21 (missed) | 19.14 / 19.14 | 18.14 / 18.14 |
| ready_unsettled_us with SAMPLE running, same two phases | 0 | 3.90 / 3.97 (missed) | 0 / 0 | 0 / 0 |
| zone at READY (0 cold, 2 hot) | | 2 (mid expected) | 0 | 2 |
| power, one sampling period from 26 us (uW) | < 10 at typical | 5.12 | not run | 9.42 (stretch < 15) |
| dumps of the idle bias legs over that window (uA) | | 1.22 (zone changing) | not run | 0.003 |
| powerdown_current at 85 C (uA) | < 0.5 | 0.040 | 0.0067 | 0.219 |
| noise, estimate from .noise plus kT/C (uV) | < 150 | 124.4 | 104.8 | 143.6 |
| phase margin cold / mid / hot (deg) | > 55 | 79.4 / 72.9 / 72.1 | 74.0 / 71.9 / 72.9 | 75.9 / 68.7 / 68.7 |
| sampler_pedestal_shift (mV) | < 0.05 | 0.0019 | 0.0003 | 0.0336 |
| zone_edges, worst of six cases (mV) | < 0.25 | 0.0285 | 0.0284 | 0.1126 |
| zone_live at 0 C / -40 C (mV) | < 0.25 | 0.0038 / 0.0236 | 0.0067 / 0.0158 | 0.0018 / 0.0246 |
| zone_wake, end against a fresh operating point, VCTAT / VDET (mV) | < 1 | 0.035 / 0.005 | 18.7 / 15.5 | 0.0002 / 0.0003 |

The wake figures come from the wake_sampling testbench: the whole macro woken with SAMPLE
at 100 kS/s from before the release and VIN at 0.3 V, with VOUT compared at every
instant with its value at the same SAMPLE phase in a sampling period 23 us or more after
READY. The wake-up parks the unused bias legs eight cycles before READY, so no leg
moves after READY at slow and fast and VOUT stays within 0.006 mV there. At typical the
zone at READY is hot, and the move to mid after READY moves VOUT by up to 6.9 mV, so
that row stays open (wake_sampling_typical in `signoff/pending`). The macro testbench,
which holds SAMPLE high over the wake-up, gives the locked wake row 18.14, 19.14 and
18.14 us with ready_unsettled_us 0 at the three corners.

The criteria after a one-point trim at 27 C and 1.2 V (limit 8 C), low / high, on the
extracted core: typical 3.79 / 2.05 C, slow 2.66 / 4.80 C, fast 6.63 / 2.53 C, skew_sf
4.07 / 3.12 C and skew_fs 4.34 / 1.98 C, the same in both configurations. All 100
mismatch samples give figures. The high criterion meets its row in every sample (up to
6.24 C at slow), and the low one in every sample but two at fast (up to 8.41 C), so
criterion_low_mismatch stays open. With IREF following a PTAT law the typical errors
are 11.2 and 19.8 C (stretch rows criterion_low_reference_law and
criterion_high_reference_law), so the criteria need the reference's own law.

The drawn core is 122.0 x 120.2 um (14,661 um2) with 915 fF of extracted wiring, DRC
clean, LVS matched and clean in the kit's antenna deck (`make layout antenna`). VCTAT
carries 236 fF and VDET 69 fF against their budgets of 150 and 50 fF. The zone set at
READY is still hot at typical, because VCTAT is 33 mV low at the first reading, and at
slow the wake-up leaves VCTAT and VDET 19 and 16 mV under their operating points
(zone_wake). Both come from the 13 pF of chain gate on VCTAT (`doc/zone_core.rst`,
`doc/failures.rst`). The typical power window therefore still holds the move from the
hot to the mid zone, with the idle legs running into their dumps while it is
debounced; in a settled zone (fast) the dumps draw 0.003 uA. Wall time of each bench in
that run, summed over its runs with four at once: criteria 41 minutes (115 runs),
power 36, zone_live 27, wake_sampling 19, macro 17, power-down 4, zone_edges 4, the
rest under 2.

The off-corner crossings (`make crossings`, `doc/crossings.rst`) and the output-stage
strength runs (`make output-stage`, `doc/output_stage.rst`) were made on the circuits
of 2026-12-22 and are not repeated on the present ones. Rows still open and the parts
not built yet (the Python model, the controller's own bench, reset test and flow, two
of the planted faults and the datasheet) are listed in `signoff/pending` with their
reasons. The design failures are in `doc/failures.rst` and the design review in
`doc/design_review.rst`.

## Blocks

| Cell | Contents |
|---|---|
| kh_sampler | bootstrapped NMOS switch (0.8/0.13 um) with its clock booster, 1 pF boost and 4 pF hold capacitors (cap_cmim) |
| kh_ota | PMOS-input folded cascode with a slew boost, class-AB output, Cc 2 x 1.1 pF with the zero cancelled, unity-gain follower into 2 pF |
| kh_bias | IREF diode, legs A (2 x IREF), B (2 x IREF) and C (8 x IREF) steered at their drains, IZONE output (1 x IREF); a leg the zone does not use is parked with its drain floating |
| kh_zone | kh_ctat (npn13G2 diode fed by PMOS units, search ratios 59/14 and 3/14) and kh_detector (rail VDET, two PMOS-skewed inverters with sign-magnitude trims and hysteresis, level shifters), and a wake aid that pulls the zone gate line down while PRECHARGE is high; drawn by `layout/kh_zone.tcl` (122.0 x 120.2 um, picture in `doc/kh_zone_layout.png`) |
| kayak_ctrl | SystemVerilog controller, 18 flip-flops on a rail switched off in power-down, synthesised to sg13g2 cells; its output cells, header and reset release are always transistors in simulation |

The OTA bias is 2, 4 or 12 x IREF into the OTA (hot, mid, cold), IREF being the chip's
reference current, 100 nA at 27 C. The benches model it as
IREF(T) = 100 nA x exp(1581 K x (1/300.15 K - 1/T)) from a source outside the supply.

## Pins and operation

| Pin | Use |
|---|---|
| VDD, VSS | 1.2 V (1.08 to 1.32 V) for the analog blocks |
| VDDD | the controller's supply, at the level of VDD; a pin of its own so that its current can be measured apart |
| VIN | 0.1 to 0.5 V from a 10 kOhm source |
| VOUT | the held value into the SAR's 2 pF DAC; pulled to VSS in power-down |
| IREF | the chip's reference current, sunk by the macro, 100 nA at 27 C with the law above |
| CLK | the SAR's 1 MHz clock |
| SAMPLE | high for the 2.5 us acquisition at 100 kS/s, asynchronous to CLK |
| PD | high powers every block down, stops the clock and resets the controller |
| TRIM_LO[4:0], TRIM_HI[4:0] | criterion trims in sign and magnitude: bit 4 high for a negative code, bits 3 to 0 the magnitude; -15 puts the criterion coldest, +15 warmest, 0 leaves it untrimmed |
| TRIM_TEST[1:0] | 00 operation, 01 low-criterion search, 10 high-criterion search (11 acts as 00) |
| READY | high once the zone is set and VOUT has settled (not yet at typical with SAMPLE running through the wake-up: wake_sampling_typical in `signoff/pending`) |
| ZONE[1:0] | 0 cold, 1 mid, 2 hot; in a search mode ZONE[1] is HOT and ZONE[0] is WARM, each through two flip-flops and not debounced, and the bias stays at mid |

**Clock.** CLK is the SAR's 1 MHz clock. The controller counts its wake-up and its zone
moves in CLK cycles, so its timing holds at 1 MHz; no other frequency has been simulated.
READY rises on the 19th rising CLK edge after PD falls, 18 to 19 us later, when the
detector's first two readings agree, and one cycle later for each reading that differs
from the one before. The macro testbench gave 18.14, 19.14 and 18.14 us at typical, slow
and fast (Results). An edge that comes before the controller's reset release, some 40 ns
after PD falls at typical (`circuits/kayak_ctrl_rail.spice`), is not counted. A slower
clock delays READY past the 20 us of the wake row. CLK keeps running while PD is low: the
zone is read and debounced on its edges, and a new zone is applied on the second edge
after the synchronised SAMPLE fall, 3 to 4 us into a hold, or after 16 cycles without a
SAMPLE edge.

**Trim.** The criteria rows are taken after a one-point trim of each part at 27 C and
1.2 V, made with PD low, READY high, CLK at 1 MHz and IREF applied:

1. Set TRIM_LO to -15 (11111) and TRIM_TEST to 01. Wait 200 us and read ZONE[0] (WARM).
   While it reads high, step TRIM_LO up by one code (-14, ..., -1, 0 as 00000, +1 as
   00001, ..., +15 as 01111), wait 200 us and read again. Keep the first code at which
   ZONE[0] reads low.
2. The same for the high criterion, with TRIM_TEST at 10, TRIM_HI and ZONE[1] (HOT).
3. Set TRIM_TEST back to 00 and hold both codes on their pins.

A part whose output reads low already at -15, or still high at +15, lies outside the trim
range. The search starts at -15 and steps upward because the detector has hysteresis: so
it ends where the falling trip passes 27 C, as the criteria testbench searches, while a
search stepped downward from +15 ends at the rising trip, one hysteresis width (3 to 4 C,
`doc/zone_core.rst`) away. The 200 us cover the detector and the two synchroniser cycles:
in a transient of this search on the extracted core (`make trim-search`, typical, slow
and fast at 27 C and 1.2 V) HOT rose at most 85 us after TEST_HI was set, and the output
fell at most 108 us after the step to the code found. The output falls slowly where a
trip lies close to 27 C, so a shorter wait can end the search one code higher. That
transient found one code lower (about 1.1 C colder) than the criteria testbench, whose
codes the criteria rows are taken at, in three of its six searches (`doc/zone_core.rst`).

**Power-up.** Hold PD high until VDD and VDDD are up. The controller's registers are
reset only while PD is high: its reset-release cell is cleared by PD, and with PD low
during a supply ramp RESET_N rises with the switched rail, so the registers start in
whatever state the ramp leaves and READY can rise before VOUT is valid. This follows from
the cell's circuit (`circuits/kayak_ctrl_rail.spice`); no supply-ramp run is recorded.

## Simulation settings

Every deck runs with `method=gear reltol=1e-4 itl4=100 itl3=20 chgtol=1e-16`. The
controller's gate netlist stops with "timestep too small" at CLK edges without them
(`doc/failures.rst`). The macro and zone_live testbenches run the controller's
synchronous core as its Verilator model, with the core's capacitance and mean current
on its switched rail; the power and power-down testbenches run every controller cell as
transistors. The power-down and zone_live testbenches add `noopiter`, without which
their operating points fail at ss.

Every bench that holds kh_zone simulates the drawn core. `make extracted` takes
signoff's extraction of the layout, puts back `selft=0` on the npn13G2 instances
(Magic drops it), merges the parallel npn13G2 units into instances of up to ten
emitters as the schematic groups them and drops the shorted dummy units; both
configurations simulate that netlist (`extracted` key). The merge halves a criteria
run's time, and a merged instance carries one area error for all its emitters, as in
the schematic.

The criteria testbench sets the hysteresis branches through nets, with bench switches
that are static within each analysis, and reads each trip on the inverter output
against the output stage's threshold from the stage's own sweep. It runs without
netlist resets and every temperature sweep from the hot end. The kit computes junction
areas and perimeters from each device's width where the schematic leaves them at zero,
and the blocks not drawn carry their wire loads as explicit capacitors marked as
estimates.

## Running it

Simulate the whole macro at the typical corner and print its figures:

    make && signoff sim signoff/kayak_hold.toml macro --corner typical

Build the zone core's layout and print its area and the wiring of each net from the
extraction, and run the kit's antenna deck on it:

    make layout antenna

Run the tests as CI does (build, unit tests, the antenna check, the pending list, then
the whole sign-off of every configuration in `signoff/`):

    make check

`signoff` is a required tool (the project's sign-off command, installed on the
machine); it is not part of this repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Rows not met yet stand in `signoff/pending`, and a run
with such rows ends in `SIGNOFF OPEN`.

Other tools: ngspice 45 (with Verilator for d_cosim), Yosys with the sg13g2 Liberty
files, Magic and KLayout with its Python module, Icarus Verilog, Python 3 with NumPy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.
