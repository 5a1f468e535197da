Zone core
=========

The zone core (kh_zone) holds the CTAT generator (kh_ctat) and the detector
(kh_detector). An npn13G2 diode of eight emitters, fed by PMOS units from the IZONE gate
line, gives VCTAT. Two PMOS-skewed inverters compare VCTAT with their crossing voltage
on a local rail VDET. The low inverter (20 PMOS units) sets the low criterion near
10 C and the high inverter (3 PMOS units) the high criterion near 55 C. Each inverter
drives a level-shifting stage and a NOR with PD to WARM or HOT.

Crossing voltage
----------------

Every PMOS unit is 1/4 um and every NMOS segment 1/11 um, so an inverter of Np units
over a chain of Ns segments has, in strong inversion,

.. math::

   k = \sqrt{\frac{\beta_p}{\beta_n}}
     = \sqrt{\frac{\mu_p}{\mu_n}\cdot\frac{N_p}{4}\cdot 11\,N_s}

   V_X = V_{DET} - |V_{Tp}| - \frac{V_{DET} - |V_{Tp}| - V_{Tn}}{1 + k}

The rail is a diode of the same PMOS unit over two npn13G2 of ten emitters, fed from an
IZONE copy, so VDET = V_RX + abs(VTp) + V_ov,d, with V_RX the npn diode voltage and
V_ov,d the overdrive of the rail diode. Then

.. math::

   V_X = V_{RX} + V_{ov,d} - \frac{V_{RX} + V_{ov,d} - V_{Tn}}{1 + k}

and abs(VTp) drops out. VTn is left with the weight 1/(1+k), the NMOS threshold error
term. Taking the electron-to-hole mobility ratio as about 3.3, k is about 26 for the low
inverter at its typical code (20 units, 41 segments) and about 10 for the high inverter
(3 units, 43 segments). A VTn shift of 40 mV between process corners then moves the low
crossing by 1.5 mV and the high one by 3.7 mV, that is 0.8 C and 2 C at the net slopes
below. The trim is sized from the simulated spread, which is larger: the PMOS units run
in moderate inversion at the crossing, and their overdrive differs from the rail
diode's, which the square law above leaves out.

Figures
-------

All figures are from the schematic, printed by the criteria testbench
(``signoff sim signoff/kayak_hold.toml criteria --corner C --samples 0``, runs of
2026-12-22) at 27 C and 1.2 V after the one-point trim. VDET is also printed at
ss/1.08 V/-40 C and ff/1.32 V/85 C, where the rail is closest to its limits.

=======================  =======  =======  =======  =======  =======
Figure                   typical  slow     fast     skew_sf  skew_fs
=======================  =======  =======  =======  =======  =======
Code found, low / high   -8 / -10 -3 / 1   -3 / -9  -5 / -6  -8 / -10
VDET at 10 C (V)         0.839    0.895    0.781    0.814    0.860
dVDET/dT (mV/K)          -0.74    -0.78    -0.82    -0.78    -0.71
VDET at 1.08 V, -40 C    0.909    0.966    0.821    0.889    0.917
  its slope (mV/K)       -1.24    -1.42    +0.20    -1.42    -0.61
VDET at 1.32 V, 85 C     0.781    0.837    0.719    0.753    0.805
  its slope (mV/K)       -1.09    -1.04    -0.98    -1.11    -1.03
Net slope, low (mV/K)    -1.97    -1.95    -2.41    -1.97    -2.10
Net slope, high (mV/K)   -1.78    -1.53    -2.04    -1.60    -1.95
Untrimmed, low (C)       8        0        7.9      4        8
Untrimmed, high (C)      7        -1       6.3      3        7
Hysteresis, low (C)      2.75     1.75     3.08     0.75     2.75
Hysteresis, high (C)     2.93     4.00     3.01     3.25     2.99
Zone core current (uA)   0.314    0.292    0.347    0.315    0.316
=======================  =======  =======  =======  =======  =======

The net slope is the CTAT slope minus the slope of the crossing voltage at the trip, and
it stays above the 1 mV/K that the trim steps need. VDET stays under 0.98 V at
ss/1.08 V/-40 C. The rail is not flat within 0.3 mV/K as planned: it falls by 0.7 to
0.8 mV/K, because the npn diode under the PMOS diode is itself CTAT. This slope is part of
the crossing's slope and is already in the net slope above.

Trim
----

A code moves the chain by one segment a step. Codes -15 to +15 cover 6 to 38 C for the
low criterion and 46 to 86 C for the high one at typical, so about 1.1 and 1.3 C a code.
The range is off centre: the untrimmed criteria sit 7 to 8 C warm at typical and fast, and
only 4 C (low) and 9 C (high) of range remain on the cold side. With mismatch the high
search at fast leaves the range in 5 of 20 samples (see ``signoff/pending`` and
``doc/failures.rst``).

Output stage
------------

The first stage of each output runs from VDD through one CTAT unit on the IZONE gate
line, with a diode under its NMOS, so that it switches near the middle of the inverter
swing where the inverter has gain. The trip move with the stage at half and double
strength is recorded in ``doc/output_stage.rst`` (``make output-stage``).

A stage draws static current only while its inverter reads hot, and one CTAT unit keeps
that current small. On the drawn core, though, the first stage's output and its supply
node carry about 0.15 pF of wire, which one unit (0.8 nA at ss/-40 C) lifts to the NOR's
threshold only 25 to 30 us after the wake aid, so the detector still read hot at READY.
Each stage therefore has a boost PMOS from VDD to its supply node, gated by BOOST and in
series with a PMOS that opens in power-down. BOOST is held low in power-down and during
the wake aid. After the aid three CTAT units charge it, together with a 54 fF MIM
capacitor and about 0.12 pF of wire, so the boost fades about 3 us after the aid at
ff/1.32 V/85 C, 8 us at typical and 25 us at ss/1.08 V/-40 C, where it is needed
longest (benches/zone_wake.sp at mid code on the extracted core, through a scratch
configuration, runs of 2026-12-23). At -40 C the detector now reads cold 4.2 to 5 us
after PD falls. Once BOOST is high the boost PMOS are off and draw no current.
