Crossings
=========

The macro was simulated once, outside CI, at off-corner crossings that the supply,
temperature and passive ranges allow. The benches sampler, stability, noise, powerdown
and macro ran through ``signoff sim`` at every crossing of ``crossings/kayak_hold_crossings.toml``,
and the rows of ``signoff/kayak_hold.toml`` were judged there as at the sign-off corners.

Every figure is from the schematic, in ``make crossings`` of 2026-12-22. The zone core is
simulated as its schematic too. The macro bench runs the detector live and the
controller's synchronous core as its Verilator model, so the zone at READY is the one
that the macro chose itself. The power-down bench always runs at 85 C, with the
crossing's process, supply and passives.

Crossings
---------

=========================  ======================================
Crossing                   Process, supply, temperature, passives
=========================  ======================================
``cross_ss_hv_cold``       ss, 1.32 V, -40 C, wcs passives
``cross_tt_hv_cool``       tt, 1.32 V, -30 C
``cross_ff_hv_cold``       ff, 1.32 V, -40 C, bcs passives
``cross_ff_lv_hot``        ff, 1.08 V, 85 C, bcs passives
``cross_ff_wcs_passives``  ff, 1.32 V, 85 C, wcs passives
``cross_ss_bcs_passives``  ss, 1.08 V, -40 C, bcs passives
=========================  ======================================

Macro with the live detector
----------------------------

The held error is the largest deviation from the endpoint fit over the nine holds.
The power is the mean over the sampling periods after the wake window, from VDD for the
analog blocks and from VDDD for the controller's edge cells (its core is the model).

=========================  =============  ==============  ===============  =========  ====================  ===========  ===============
Crossing                   Zone at READY  Zone by design  Held error (mV)  Wake (us)  READY unsettled (us)  Analog (uW)  Edge cells (uW)
=========================  =============  ==============  ===============  =========  ====================  ===========  ===============
``cross_ss_hv_cold``       cold           cold            0.020998         18.14      0                     3.4796       0.1238
``cross_tt_hv_cool``       cold           cold            0.023426         18.14      0                     4.4831       0.14795
``cross_ff_hv_cold``       cold           cold            0.02402          18.14      0                     3.4525       0.19734
``cross_ff_lv_hot``        hot            hot             0.095726         18.14      0                     7.8135       0.23557
``cross_ff_wcs_passives``  hot            hot             0.20508          18.14      0                     10.093       0.44535
``cross_ss_bcs_passives``  cold           cold            0.0148           18.141     0                     2.4602       0.077631
=========================  =============  ==============  ===============  =========  ====================  ===========  ===============

Block benches
-------------

=========================  ===================  ===================================  =======================  =======================
Crossing                   Pedestal shift (mV)  Phase margin cold / mid / hot (deg)  Noise, zone in use (uV)  Power-down at 85 C (uA)
=========================  ===================  ===================================  =======================  =======================
``cross_ss_hv_cold``       0.0003               77.446 / 75.032 / 75.867             108.43                   0.01029
``cross_tt_hv_cool``       0.00147              75.319 / 72.965 / 73.676             115.85                   0.045999
``cross_ff_hv_cold``       0.0066               75.477 / 76.43 / 76.854              121.69                   0.21878
``cross_ff_lv_hot``        0.0189               67.022 / 67.201 / 67.964             141.52                   0.17776
``cross_ff_wcs_passives``  0.0245               88.053 / 75.792 / 73.343             134.36                   0.21879
``cross_ss_bcs_passives``  0.00025              66.453 / 68.438 / 70.85              117.6                    0.0066583
=========================  ===================  ===================================  =======================  =======================

Rows
----

The benches printed 60 row verdicts, and 60 of them were met.

Notes
-----

The sections above are written by ``scripts/crossings.py``. These notes were added to its
output and must be redone after a new run.

The circuits changed after this run, on 2026-12-23: the low inverter has 23 PMOS units
and the high chain four more always-on segments, and kh_bias has four times its mirror
area. The run was not repeated on them.

Each bench ran once per crossing at its nominal point, without mismatch samples. The
power, criteria and zone_edges benches were not run at the crossings.

- The zone at READY is the one that the temperature calls for at all six crossings,
  and the saved waveforms show no zone change while READY is high. The crossings sit 30 C
  or more from either criterion, so the reading does not test the settling tail of the
  zone core. At the first reading (8th counted edge, 7.1 us after PD falls) VCTAT is 10
  to 22 mV below its settled value at every crossing, and VDET is 9 to 21 mV low at the
  cold crossings and 20 mV high at the hot ones.
- The held error is largest at ``cross_ff_wcs_passives``, 0.205 mV of the 0.25 mV limit.
  An extra macro run at the fast corner, which differs from it only in its bcs passives,
  gave 0.0586 mV. The error comes from the last hold (0.5 V after 0.1 V). In the hot zone
  the buffer slews up at about 0.156 V/us with wcs MIM capacitors against 0.186 V/us with
  bcs ones, so VOUT is still 52 mV below VIN when SAMPLE falls (6.6 mV at the fast
  corner) and the held value lands 0.2 mV high. This is the rising-step counterpart of
  the falling step that was left unfinished at the hold edge at the slow corner.
- A second extra run, ff at 1.08 V and 85 C with wcs passives, combines the two
  directions that raise this error. It gave 0.232 mV, met by 18 uV, with VOUT 68 mV
  behind at the hold edge. That crossing is not in ``crossings/kayak_hold_crossings.toml``,
  so ``make crossings`` does not repeat it.
- The analog power at ff, 1.32 V and 85 C is 10.09 uW with either passive set. The power
  row applies at typical alone, and the power bench was not run at the crossings.

The two extra runs were ``signoff sim crossings/kayak_hold_crossings.toml macro --corner
fast --samples 0`` and the same at ``--corner cross_ff_wcs_passives --at vdd=1.08``, on
the schematic and on the same date.
