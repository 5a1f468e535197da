Zone core
=========

The zone core (kh_zone) holds the CTAT generator (kh_ctat) and the detector
(kh_detector). An npn13G2 diode of eight emitters, fed by PMOS units from the IZONE
gate line, gives VCTAT. Two PMOS-skewed inverters compare VCTAT with their
crossing voltage on a local rail VDET. The low inverter (23 PMOS units over a chain of
48 NMOS segments) sets the low criterion near 10 C and the high inverter (2 PMOS units
over 52 segments) the high criterion near 55 C. Each inverter drives a level-shifting
stage and a NOR with PD to WARM or HOT.

Crossing voltage
----------------

At the trip the PMOS legs run in weak inversion and the NMOS chain in strong inversion.
Every PMOS unit is 1/4 um and every NMOS segment 1/11 um. The Np legs of an inverter,
with their gates on VCTAT and their sources and wells on VDET, carry

.. math::

   I_P = N_p\,I_{0p}\,\exp\frac{V_{DET} - V_{CTAT} - |V_{Tp}|}{n_p U_T}

The rail is a diode of four of the same PMOS units over two npn13G2 of ten emitters
each, fed from an IZONE copy, so the diode's gate-source voltage is
abs(VTp) + n_p UT ln(IZONE / 4 I_0p) above the npn diode voltage V_RX. Put into I_P,
abs(VTp) and I_0p drop out:

.. math::

   I_P = \frac{N_p}{4}\,I_{ZONE}\,\exp\frac{V_{RX} - V_{CTAT}}{n_p U_T}

A chain of Ns segments in series is one device of 1/(11 Ns) um, in strong inversion,
carrying I_N = beta_n (V_CTAT - V_Tn)^2 / (2 n_n 11 N_s). The output crosses the stage's
threshold where the two currents are equal:

.. math::

   V_X = V_{RX} - n_p U_T \ln\frac{4\,I_N(V_X)}{N_p\,I_{ZONE}}

So the crossing lies under the rail's npn voltage by n_p UT times the logarithm of the
chain current over the legs' share of IZONE. VTn enters only through that logarithm,
with the weight 2 n_p UT / (V_X - V_Tn + 2 n_p UT), about 0.2 at an overdrive of
0.3 V; this is the NMOS threshold error term. IZONE enters directly, so the crossing
follows the reference current's temperature law, which a one-point trim cannot take
out (design review, finding 28; the stretch rows criterion_low_reference_law and
criterion_high_reference_law).

A chain has always-on segments (15 low, 19 high), three hysteresis segments that are
shorted while the output reads cold, fifteen extra segments that a negative code opens
one a step and fifteen base segments that a positive code shorts one a step. A code
step changes Ns by one. In weak inversion that would move the crossing by about
n_p UT / Ns, under 1 mV for the low inverter at Ns = 36. The simulated step is about
2.3 mV (1.07 C at a net slope of -2.15 mV/K), because the legs run near moderate
inversion at the crossing, where their current rises more slowly with the gate voltage
than the exponential above.

Figures
-------

The errors after the trim on the extracted core, from the clean-clone CI run of
2026-12-23 at fd4061f, are in the README. They lie within 0.1 C of the table's, but
for the high criterion at skew_fs (1.98 against 2.85 C). The table below is from the schematic, with the earlier criteria testbench.
All figures in it are from the schematic, printed by the criteria testbench
(``signoff sim signoff/kayak_hold.toml criteria --corner C --samples 20``, runs of
2026-12-23) at 27 C and 1.2 V after the one-point trim, from the run without mismatch
at each corner. VDET is also printed at 1.08 V/-40 C and 1.32 V/85 C, where the rail is
closest to its limits. The untrimmed and end-code trips come from sweeps in 4 C steps;
the errors, hysteresis and supply drift from sweeps in 0.25 and 0.5 C steps. These runs
held an output-stage boost (``doc/failures.rst``) that is off in every dc analysis and
was removed afterwards. The clean-clone CI run of 2026-12-23 at 65f90fc, without it,
gave the same nominal errors except the high one at slow (4.38 C) and at fast (2.54 C).

============================  ===========  ===========  ===========  ===========  ===========
Figure                        typical      slow         fast         skew_sf      skew_fs
============================  ===========  ===========  ===========  ===========  ===========
Code found, low / high        -3 / -2      1 / 7        0 / -1       -1 / 1       -3 / -1
Error, low / high (C)         3.88 / 2.12  2.62 / 4.86  6.63 / 2.58  4.12 / 3.12  4.37 / 2.85
VDET at 10 C (V)              0.839        0.893        0.781        0.814        0.860
dVDET/dT (mV/K)               -0.65        -0.65        -0.70        -0.70        -0.62
VDET at 1.08 V, -40 C         0.907        0.965        0.818        0.888        0.914
  its slope (mV/K)            -1.22        -1.40        +0.33        -1.40        -0.54
VDET at 1.32 V, 85 C          0.787        0.843        0.728        0.760        0.812
  its slope (mV/K)            -1.02        -0.98        -0.86        -1.05        -0.93
VCTAT at 10 C (V)             0.564        0.569        0.556        0.567        0.560
Net slope, low (mV/K)         -2.15        -2.06        -2.43        -2.03        -2.30
Net slope, high (mV/K)        -1.65        -1.48        -1.93        -1.54        -1.77
Untrimmed, low (C)            4.0          0.0          4.0          0.0          4.0
Untrimmed, high (C)           3.0          -5.0         -1.0         -1.0         3.0
Hysteresis, low (C)           3.00         3.25         3.27         3.25         3.22
Hysteresis, high (C)          3.25         4.24         3.38         3.50         3.45
Step, low / high (C)          1.07 / 1.20  1.07 / 1.20  1.07 / 1.20  1.20 / 1.20  1.07 / 1.20
Low at codes -15 / +15 (C)    2 / 34       -2 / 30      2 / 34       -2 / 34      2 / 34
High at codes -15 / +15 (C)   42 / 78      34 / 70      42 / 78      42 / 78      42 / 78
Supply drift, low / high (C)  2.50 / 2.50  2.50 / 3.00  1.96 / 2.00  2.50 / 2.50  2.00 / 2.49
Zone core current (uA)        0.334        0.309        0.374        0.335        0.337
============================  ===========  ===========  ===========  ===========  ===========

The net slope is the CTAT slope minus the slope of the crossing voltage at the trip, and
it stays above the 1 mV/K that the trim steps need. VDET stays under 0.98 V at
ss/1.08 V/-40 C. The rail is not flat within 0.3 mV/K as planned: it falls by about
0.65 mV/K at 1.2 V, because the npn diode under the PMOS diode is itself CTAT. This
slope is part of the crossing's slope and is already in the net slope above.

Trim
----

A code moves the chain by one segment a step, about 1.1 C for the
low criterion and 1.2 C for the high one at every corner, well under the 2 C allowed.
The untrimmed criteria spread over 0 to 4 C (low) and -5 to 3 C (high) across the five
corners. Codes -15 and +15 put the low criterion at -2 to 2 C and 30 to 34 C, and the
high one at 34 to 42 C and 70 to 78 C (table above), and the nominal codes found lie
between -3 and +7.

Mismatch moves the codes found more than the process corners do. Over the 20 samples
of each corner the code found has a sigma of 2.8 to 3.4 codes for the low criterion and
3.7 to 5.0 codes for the high one (mismatch runs of the same signoff sim), that is up to
6 C at skew_fs for the high criterion. Sized as planned, from the untrimmed spread plus
three sigma with 25 % margin, the high criterion would need about 29 C on each side and
the low one about 18 C, against 8 to 21 C on the cold side and 15 to 24 C on the warm
side here: the range is not sized to that rule.
In the runs, one sample of 100 (slow) found its high flip only at the warmest code, and
no sample ran out at the cold end. The npn13G2 instances of the schematic carry one area
error for all their emitters (kh_ctat), which overstates this spread. Widening the range
adds always-on segments and gate load on VCTAT, which the wake-up at slow has to carry
(doc/failures.rst).

Search on the chip
------------------

The criteria testbench finds each code with dc sweeps, the stage outputs held. The
trim_search testbench (``benches/trim_search.sp``, ``make trim-search``) makes the search
of the README as the chip sees it: kh_bias and the extracted zone core at 27 C and 1.2 V,
PD low, the legs at mid, the search's test line raised at 5 us with the code at -15, and
the code stepped up by one every 200 us through 10 kOhm. Each code is read on WARM or HOT
3 us before the next step, standing for the two synchroniser cycles, and the first code
that reads low is kept. Figures of the runs of 2026-12-24 with the command of ``make
trim-search`` (extracted core, schematic bias):

==============================================  ============  ===========  ===========
Figure                                          typical       slow         fast
==============================================  ============  ===========  ===========
Code found, low / high                          -4 / -2       1 / 7        -1 / -2
Criteria testbench, low / high                  -3 / -2       1 / 7        0 / -1
Fall after the step to the code found (us)      107.6 / 34.0  23.5 / 48.5  42.4 / 44.1
HOT high after TEST_HI is set at -15 (us)       85.3          45.5         78.6
==============================================  ============  ===========  ===========

No output read high again after the code found. WARM reads high from the start in the
low search, since the part at 27 C is warmer than the low criterion; in the high search
HOT first rises as VCTAT falls through the chains' 13 pF, fed by three CTAT units, by
about n UT ln(14/3), some 40 mV. Where the search differs from the criteria testbench it
finds one code lower, and at typical the low output then fell only 107.6 us after the
step: at that code the trip lies close to 27 C, and the free output stage of the
transient crosses where the held dc sweeps do not. The cause has not been traced
further. The same runs with 500 us a code (``--at wait=500u``, typical and fast) found
the same codes. A code one lower moves the criterion about 1.1 C colder; the criteria
rows are taken at the testbench's codes, those of the clean-clone CI run of 2026-12-24
at 01ef70a.

Output stage
------------

The first stage of each output runs from VDD through one CTAT unit on the IZONE gate
line, with a diode under its NMOS, so that it switches near the middle of the inverter
swing where the inverter has gain. The trip move with the stage at half and double
strength is recorded in ``doc/output_stage.rst`` (``make output-stage``).

A stage draws static current only while its inverter reads hot, and one CTAT unit keeps
that current small. On the first drawn core the first stage's output and its supply node
carried about 0.15 pF of wire, which one unit (0.8 nA at ss/-40 C) lifted to the NOR's
threshold only 25 to 30 us after the wake aid, so the drawn detector still read hot when
READY rises at ss/1.08 V/-40 C (benches/zone_wake.sp at mid code on the extracted core,
through a scratch configuration that points kayak_hold's kh_zone at the layout, runs of
2026-12-23). A boost of the stage supply after the wake aid mended that, but stopped the
zone_live testbench at slow and was not kept (``doc/failures.rst``). On the redrawn core
the same nodes carry 17 and 21 fF (LOS and LOOUTB, ``make layout``), and the wake run has
not been repeated on it. The signed-off macro benches still simulate the schematic core
(``signoff/pending``, kh_zone_layout).

Wake-up
-------

The controller takes its first detector reading 7.14 us after PD falls. By then VCTAT
and VDET must be within 2 mV of their settled values, or the zone set at READY is wrong.
VCTAT carries the gate of both NMOS chains (100 segments of 1/11 um, about 1,100 um2 and
13 pF) and is fed by the CTAT units at about half of IZONE, 14.5 nA at ss/1.08 V/-40 C.
Its time constant C x UT / I is then about 20 us at slow and 6 us at typical, against the
5 us left between the end of the wake aid and the reading. The wake aid pulls VCTAT far
above its final value, and the chains' gate charge and the coupling from VDET through the
legs then pull it below, so it settles from below and the detector reads warm.

The zone_wake testbench (signoff/kayak_hold.toml) wakes kh_bias and kh_zone with the
controller's PRECHARGE timing, reads VCTAT and VDET at the first reading and at the end
of a 100 us run, and compares the end with a fresh operating point at the same
conditions. It simulates the drawn core, extracted. Figures of the clean-clone CI run
of 2026-12-23 at fd4061f (extracted core):

====================================  ===========  ===========  ===========
Figure                                typical      slow         fast
====================================  ===========  ===========  ===========
VCTAT at the first reading (mV)       -39.9        -75.1        -16.1
VDET at the first reading (mV)        +20.6        -66.3        +18.3
Zone read (0 cold, 2 hot)             2            2            2
VCTAT, end against operating point    0.035 mV     18.7 mV      0.0002 mV
VDET, end against operating point     0.005 mV     15.5 mV      0.0003 mV
====================================  ===========  ===========  ===========

At slow VCTAT is still 19 mV under its operating point 100 us after PD falls, which the
project rows zone_wake_vctat and zone_wake_vdet (at most 1 mV) catch. In the macro
testbench of the same run the zone at READY is cold at slow, with VCTAT within 1.2 mV
of its value at the end of the run, which itself lies under the operating point, and
hot at typical and fast, where typical should read mid (VCTAT 32.6 mV low at the first
reading). The schematic core, with 150 fF on VCTAT and 50 fF on VDET as estimates,
gave -40.3 and -79.5 mV at the first reading at typical and slow.

Cutting the chains' gate area at equal W/L keeps the crossing to first order and makes
the wake-up fast: with 0.2/2.2 um segments every figure above stays under 0.5 mV and the
zone read is cold, mid and hot at the three corners. It does not keep the criteria. The
narrow segments' threshold moves twice as far between the process corners as a 1 um
segment's (tt to ss +69 against +35 mV), and the high criterion follows it. The tries
are recorded in the failure notes.
