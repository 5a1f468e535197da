Output stage strength
=====================

Each criterion's output stage must switch near mid-rail of VDET, where the inverter has gain,
so that a 2x change of the stage's strength moves a trip by less than 0.5 C.
We checked this once, outside CI, by scaling the widths of the first stage of both criteria
(``XLOLIM``, ``XLOBUFP``, ``XLOBUFN``, ``XLOBUFD``, ``XHILIM``, ``XHIBUFP``, ``XHIBUFN``, ``XHIBUFD``) to half and to double, at the same
lengths. The half widths stay at or above the kit minimum of 0.15 um. The criteria
testbench ran on each copy at the typical, slow and fast corners, without mismatch samples.

Every figure is from the schematic, in ``make output-stage`` of 2026-12-22.

Trips at the searched codes
---------------------------

The testbench's trim search runs on every copy, so a stage width can change the codes.
The moves are against the nominal stage at the same corner, in C.

=======  =======  ================  =============  =============  =============  =============
Corner   Stage    Codes low / high  Low rise (C)   Low fall (C)   High rise (C)  High fall (C)
=======  =======  ================  =============  =============  =============  =============
typical  nominal  -8 / -10          12.12          9.38           54.88          51.94
typical  half     -7 / -10          12.88 (+0.75)  0.88 (-8.50)   54.63 (-0.25)  51.87 (-0.07)
typical  double   -8 / -10          12.12 (+0.00)  5.88 (-3.50)   54.88 (+0.01)  52.12 (+0.18)
slow     nominal  -3 / 1            10.12          8.38           58.62          54.62
slow     half     -3 / 1            11.12 (+1.00)  8.38 (+0.00)   58.62 (+0.00)  54.62 (+0.00)
slow     double   -3 / 1            10.12 (+0.00)  8.38 (+0.00)   58.62 (+0.00)  54.62 (+0.00)
fast     nominal  -3 / -9           16.38          13.30          55.91          52.90
fast     half     3 / -2            17.82 (+1.45)  14.37 (+1.07)  55.98 (+0.07)  52.63 (-0.27)
fast     double   -5 / -11          15.43 (-0.95)  12.50 (-0.79)  55.66 (-0.25)  52.79 (-0.12)
=======  =======  ================  =============  =============  =============  =============

Trips at the nominal codes
--------------------------

Where a width changed a code, the testbench was run again on that copy with the
nominal stage's codes at the same corner written over the searched ones before the
trip sweeps. These moves show the stage's own effect, without the trim.

=======  ======  ================  =============  =============  =============  =============
Corner   Stage   Codes low / high  Low rise (C)   Low fall (C)   High rise (C)  High fall (C)
=======  ======  ================  =============  =============  =============  =============
typical  half    -8 / -10          11.38 (-0.75)  9.37 (-0.01)   54.38 (-0.50)  51.41 (-0.53)
fast     double  -3 / -9           16.67 (+0.29)  13.62 (+0.32)  56.88 (+0.96)  53.78 (+0.88)
fast     half    -3 / -9           10.65 (-5.73)  7.86 (-5.43)   48.63 (-7.28)  45.86 (-7.04)
=======  ======  ================  =============  =============  =============  =============

Result
------

The largest move is -7.28 C (high_rise_c at fast, half stage, at the nominal codes),
outside the 0.5 C that the architecture allows.

Rows of the criteria testbench missed on a copy:

- half at typical: ``criterion_low, missed on the schematic: 9.125 C (at most 8) at typical temp=27 vdd=1.2``

Each run took between 41 and 75 s.

Notes
-----

The sections above are written by ``scripts/output_stage.py`` (``make output-stage``). This
note was added to its output and must be redone after a new run.

The circuits changed after this run, on 2026-12-23: the low inverter has 23 PMOS units
and the high chain four more always-on segments, and kh_bias has four times its mirror
area. The run was not repeated on them.
