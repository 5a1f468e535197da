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

RESULTS_TABLE

## Running it

Simulate the whole macro at the typical corner and print its figures:

    make && signoff sim signoff/kayak_hold.toml macro --corner typical

Run the tests as CI does (build, unit tests, then the whole sign-off):

    make test

`signoff` is a required tool (the project's sign-off command, installed on the
machine); it is not part of this repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Rows not met yet stand in `signoff/pending`, and a run
with such rows ends in `SIGNOFF OPEN`.

Other tools: ngspice 45, Yosys with the sg13g2 Liberty files, Icarus Verilog, Python 3
with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.
