Design failures
===============
Each entry is a failure met in simulation, with its cause and the fix. Figures are
from the schematic unless an entry says otherwise.

Sampler
-------

Boosted gate pulled VIN below ground at the hold edge
   The first sampler held 0.1 V as 0.089 V (11 mV pedestal) at typical. The gate
   pull-down and the bottom-plate reset fired together while XMTOP still joined the
   gate to the boost capacitor, so the pull-down drained CB, the bottom plate went to
   -0.2 V and XMBIN, still on, dragged VIN and VH with it. Fix: XMTOP is turned off by
   XMXUP before the gate pull-down acts (three inversions of delay), and the bottom
   plate is released two slow inversions after that. Pedestal now 0.6 to 1.3 mV,
   nonlinear part 0.02 to 0.08 mV over the three corners.

Gate-driven pull-up of X never turned on
   A second attempt drove XMXUP from the switch gate G. While XMTOP conducts, G equals
   BT, so XMXUP saw no gate drive and X followed the bottom plate to -0.3 V
   (pedestal 18 mV at fast). Fix: XMXUP is driven from TON and kept weak, since it
   conducts a little with VIN at 0.5 V during tracking.

On-resistance over 2 kOhm with a narrow switch
   With a 0.5 um switch the on-resistance reached 2.4 kOhm (typical) and 2.95 kOhm
   (slow) at VIN = 0.5 V, because the boost reaches only VIN plus 0.85 VDD against
   the gate-node parasitics and the body effect raises the threshold. Fix: 0.8 um,
   1.0 to 1.7 kOhm at all corners.

Pedestal followed the acquisition length
   At fast the hold after the 30 us wake acquisition had a pedestal of 0.76 mV against
   1.02 mV after 2.5 us acquisitions (``sampler`` testbench, VIN = 0.5 V), because BT
   leaked about 5 nA while tracking and the boosted gate fell from 1.57 V to 1.33 V.
   Device currents printed at 10 us into a track named the leaks: XMXUP at VSG = VIN
   (3.8 nA), the minimum-length XMCHG and gate pull-down at VGS = 0 (1.2 and 0.8 nA) and
   gate tunnelling in XMSW and XMBIN (0.3 nA). Three attempts did not hold:

   - XMXUP as a thick-oxide device still leaked 3.8 nA at VSG = 0.5 V.
   - A latch on BT for the pull-up of X flipped too late, so the gate pull-down drained
     CB through XMTOP and VIN fell to -0.1 V at the hold edge (pedestal 5 to 7 mV).
   - A stacked thin-oxide gate pull-down left a 0.14 mV shift at fast.

   Fix: XMXUP lifts X to VDD (VSG = 0 while tracking) and a weak device gated by G takes
   it on to BT, XMCHG and the gate pull-down are thick-oxide devices, and CB is 1 pF, so
   the remaining tunnelling moves G by 15 mV. The shift is now 0.034 mV at fast, 0.002 mV
   at typical and under 0.001 mV at slow, held by the project row
   ``sampler_pedestal_shift`` (0.05 mV).

Floating hold node stopped the operating point at -40 C
   With the sampler holding at t = 0, nothing but femtoamps of leakage defined VH, and
   the ``zone_edges`` operating point at tt/-40 C failed ("trouble with node iref")
   once the gate pull-down became a thick-oxide device. Fix: the testbenches start
   tracking, and a long thick-oxide device clamps VH to VSS in power-down, which also
   gives the macro's power-down operating point a defined hold node. A minimum
   thin-oxide clamp (0.15/2 um) was tried first and leaked 4.5 nA in hold at fast/85 C.

Bias
----

Legs 35 % above their ratio
   With 1.5 um mirror devices the legs ran 35 % above IREF times their ratio, from
   DIBL between the 0.24 V diode and the 0.7 V leg drains. Fix: 4 um devices, 15 %
   high, taken into the OTA's current figures.

Buffer
------

Falling step did not settle
   With the mirror in the NMOS sinks and fixed top sources of 0.25 x IB, a 0.5 to
   0.1 V step was still 70 mV off after 9.9 us (mid zone, 0 C), because the excess
   tail current at the output-side fold node had no path and the Miller nodes charged
   at 0.25 x IB. Fix: a slew boost, an NMOS with its gate on X2 and its source on X1
   that opens when X2 rises and returns the excess through a 1:1 PMOS mirror into the
   output branch. The falling step now settles to 0.08 mV in 3.2 us there.

Classic folded cascode dropped
   A top PMOS mirror with fixed sinks above the tail current was tried first. At
   fast/85 C the output NMOS gate (0.28 V) holds the fold nodes at 0.10 to 0.13 V,
   so sinks of 2.25 x IB leave saturation, and there is no room to degenerate them
   for noise. Fix: the slew boost above, which keeps the noise structure.

Falling step unfinished at the hold edge at the slow corner
   The ``zone_edges`` testbench held 0.1 V after 0.5 V with an error of 0.36 mV in the
   mid zone at ss/1.08 V/0 C, and 0.53 mV in the cold zone at ss/1.08 V/-40 C. The
   output was still 12 mV from its final value when the sampler opened, so the input
   pair was unbalanced and its gate charge, which returns to the hold capacitor as the
   buffer settles, moved the held value. A mid bias of 5 x IREF instead of 4 fixed the
   mid case (0.022 mV) but the cold zone still missed at 15 x IREF (0.31 mV). Fix: the
   slew-boost mirror is 1:2, so the falling output slews on twice the excess, with the
   bias ratios left at 1:2:6. Both cases now hold within 0.03 mV.

Stacked slew-boost device not worth it
   The boost device leaks about 13 nA at fast/85 C. Stacking two devices cut this only
   to 9 nA, because it is subthreshold current at VGS = 0, and slowed the slow-corner
   falling step to 4.1 us. Fix: one 2/0.5 um device.

Controller
----------

Break-before-make gap too short
   With the kit's shortest delay cell the gap between a leg's OFF and ON edges was
   0.22 ns. Fix: dlygate4sd3 cells, 0.46 ns at typical.

Duplicated reset inverters
   Flip-flop mapping left fifteen separate inverters on PD. Fix: an opt pass after
   dfflibmap, 132 to 115 cells.

Controller leakage over the power-down budget (open)
   With the controller on VDDD the power-down testbench drew 0.77 uA from VDDD alone at
   ff/1.32 V/85 C with the clock stopped, against 0.5 uA for the whole macro. The
   1,138 transistors of 115 kit cells leak about 7 nA a cell there. A header that
   switches the controller's rail off in power-down, with the registers held in reset
   for 20 ns after the rail returns and the outputs clamped low while unpowered, cut
   the controller's share to 28 nA. The macro testbench then stopped with "timestep
   too small" at the first CLK edge after the rail returned, at every maximum step
   and edge rate tried, with a 40 um header and with 1 pF on the rail. It ran only
   with chgtol=1e-16, which took the macro testbench past 30 minutes a corner. The
   header was taken out again, and the row stays open.

Simulation
----------

Timestep too small in the controller
   The gate netlist stopped with "timestep too small" at CLK edges under trapezoidal
   integration, under gear with reltol 1e-3, and with a 100 ns maximum step. Fix: gear
   with reltol 1e-4 and a 20 ns maximum step, the settings of every deck.
   The netlist alone also ran with itl4=100, itl3=20 and chgtol=1e-16, of which
   chgtol is the one that matters, at nearly twice the run time.

Macro testbench over 10 minutes a corner (open)
   The macro testbench takes 35 minutes a corner at typical and fast on an idle
   machine and 48 minutes with seven other runs sharing its eight cores; at slow it
   had not finished after 100 minutes, its limit, with the CTAT on 11 units, and with
   9 units its operating point fails (next entry), so the slow-corner macro rows have
   no figure. The controller's 1,138 PSP transistors dominate: about
   400 accepted timepoints a microsecond, most of them around the 1 MHz clock edges
   (120 a microsecond before PD falls, with only the clock gate's input moving, and
   310 once the controller runs), 6 Newton iterations a timepoint, and device
   evaluation 88 % of the time; chgtol=1e-16 nearly doubles it. The sequence was cut
   from ten to nine samples. Solver settings tried for speed, on the first 15 us at
   typical: KLU in place of the sparse solver saved 4 %; chgtol=1e-15 ran 1.74 times
   faster there but the full run stopped at 8.1 us with "timestep too small" at node
   iref; reltol=1e-3 stopped at 7.6 us at the same node. Earlier, gmin=1e-15 (typical,
   46 us) and vntol=1e-5 with rshunt=1e12 (typical, 9 us) also stopped at a CLK edge.
   None was kept.

Macro operating point at ss/-40 C (open)
   With the CTAT on 9 units the macro testbench at ss/1.08 V/-40 C stops at its first
   operating point, taken with PD high: gmin stepping, source stepping and the
   transient fallback all fail with "trouble with" the CTAT npn13G2, which sits at zero
   bias with VCTAT pulled to VSS. `noopiter`, which cured the power-down testbench at
   ss/85 C, does not help here. A 1 TOhm shunt on every node lets it converge, but the
   same shunt moves the trim search (next section), and a full run of all three
   corners with it was not made, so it was not kept.

Comparison in a control-section let taken as a redirection (fixed)
   The first trim_search testbench set the sign bit with ``let ... = supply*(k < 14.5)``.
   ngspice took ``<`` in the let line as input redirection, dropped the line without an
   error and left the bit at the vector's initial value of several volts, so the code
   never turned positive and the searches at slow ended at +10 and +13 instead of +1 and
   +7. Fix: ``lt`` and ``gt`` in every comparison of the testbench's control section, and
   a test that decodes the code lines at every position (``tests/test_trim_search.py``).

Zone core
---------

Output node shorted by a name clash
   The buffer output and the NOR middle node had the same name, which tied the
   detector output to VDD, and the operating point failed at every corner. Fix: nodes
   renamed.

Floating nodes between open trim switches
   Two switches in series on a trim leg left the node between them floating. Fix: one
   switch for each leg or segment group, with a decoded gate.

Cross-coupled level shifter stopped the operating point at -40 C
   The latch fed from the VDET inverters had two stable points near the supply corner,
   and the operating point did not converge at -40 C. Fix: a first stage run from VDD
   through one IZONE unit, then a NOR with PD.

CTAT series switch lost its drive
   A series NMOS switch in the npn path lost gate drive at 1.08 V and -60 C, and VCTAT
   jumped 150 mV. Fix: switch removed; power-down pulls the gate line to VDD instead.

Power-down leakage through inverter gates
   VCTAT held at VDD in power-down leaked about 0.46 uA through the inverter gates at
   ff/85 C, and VDET floated to 0.28 V and let the output stage draw 1.5 uA. Fix: VCTAT
   and VDET are pulled to VSS in power-down. The core still leaks 92 nA at ff/85 C,
   not yet traced (open).

Search ratio too small for the simulated slope
   The net CTAT-minus-crossing slope is -2.3 to -2.7 mV/K at typical, not the
   -1.6 mV/K of the plan, so a ratio of 2.8 moved the test point only part of the way.
   Fix: ratios of 6 (66 to 11 units) and 1/11, then 7.1 and 1/9 (next entry).

Detector output stage decides on the tail of the inverter's low level (open)
   Each criterion's output stage is an NMOS under a starved IZONE pull-up, and it
   switches at 0.04 to 0.25 V of the inverter output over the corners and -40 to 85 C
   (dc sweep of the stage alone). In the typical high search the inverter output falls
   from 0.75 to 0.27 V between two codes and then creeps down to 0.05 V over the next
   twenty, so the search flips where that creeping tail crosses the stage threshold, not
   at the inverter's crossing. The search is then ill-conditioned: a 1 TOhm shunt on
   every node (1 pA at 1 V) moved the typical high search by 7 codes, 2.75 to 7.91 C
   after trim, and two of twenty typical mismatch samples land 9.1 and 9.5 C off.
   Attempts:

   1. A CMOS gain stage on VDET (0.15/4 um each side) before the level shift. The
      operating point then failed at all three corners: the stage's current at the trip
      loads the current-fed rail, and a falling VDET pulls the inverter output further
      down, a positive loop through the rail. Not kept.
   2. A diode under the stage NMOS and a two-unit pull-up, which puts the threshold at
      0.17 to 0.59 V. The criteria came out at 2.25 / 1.25 C (low / high, typical) and
      5.75 / 6.25 C (slow), with a sharp trip, but at ff the high search found no flip:
      in TEST_HI at 27 C the inverter output already sits at 0.17 V at code -15, so the
      true crossing lies outside the trim range there. Not kept until the search ratio
      and trim range are re-centred with it.
   3. The 1 TOhm shunt itself, as a convergence aid for the slow mismatch samples. Not
      kept, since it moves the result.

Hysteresis snap stops a dc sweep
   A dc temperature sweep aborted at the hysteresis snap (ff, 44.5 C). Fix: each trip
   point is read on its own static branch, with the hysteresis legs scaled by alter.

High criterion at slow out of limit
   After the 27 C trim the high criterion lay 8.13 to 8.63 C from 55 C at ss/1.2 V,
   with the ratios 6 and 1/11. The net slope spreads from -1.9 to -3.2 mV/K over the
   corners, mostly through the crossing voltage's slope (+0.45 to +1.81 mV/K), because
   the inverter PMOS sits deep in weak inversion and VDET is not flat at ff
   (-0.70 mV/K), so one fixed search ratio lands the test point at a different
   temperature at each corner. The trips sat on the warm side of both design points at
   ss and tt (high 63.2/60.7 C and 56.8/54.4 C, rise/fall) and only at ff on the cold
   side. Fix: the CTAT runs on 9 units instead of 11, which makes the ratios 1/9
   (one unit kept) and 7.1 (64 to 9 units), and moves both search points about 1 to
   3 C colder. The errors after trim are now low 4.75 / 1.21 / 5.82 C and high
   5.25 / 2.75 / 3.96 C at slow / typical / fast (`signoff sim ... criteria
   --samples 0` at each corner, schematic). The slope spread itself is not removed;
   moving the inverter PMOS toward moderate inversion remains the way to narrow it.

Trim range runs out at sf and fs (open)
   At the skewed corners the untrimmed criteria move 14 to 16 C. At sf the high
   criterion's search ends at code +15 with steps of 2.9 C; at fs neither search flips.

Cold-end convergence at ss
   dc sweeps at ss stopped near -50 C with "trouble with" the CTAT npn, so the slow
   drift and untrimmed figures were not measured, and on another machine the
   untrimmed sweep's operating point at -50 C (then at -45 and -42 C) failed outright,
   which took the slow criterion rows with it. Fix: every sweep starts at the hot end,
   where the operating point converges at every corner, and walks down to -42 C in
   0.5 C steps, each point starting from the one before. On a static branch the
   direction does not matter.

Power-down operating point at ss/85 C
   The power-down testbench at ss/1.08 V/85 C gave no figure: the first Newton pass
   left the CTAT npn13G2 at zero bias in a state from which gmin and source stepping
   both failed. Fix: the testbench skips that pass (`.option noopiter`) and goes
   straight to gmin stepping; typical and fast give the same figures as before.

Wake-up of the rail at -40 C (open)
   At ss/-40 C, VCTAT and VDET come within 1 % only 16.6 us after PD falls, against the
   8 us the controller allows before its first reading, and WARM glitches high 9 us
   after release.

Controller rail and macro testbench
-----------------------------------

The controller now sits on two supplies. Its synchronous core (kayak_ctrl_core) runs from
VDDC, which the header cell kayak_ctrl_rail switches off in power-down, and the edge cells
(clock gate, TRACK gating, search decode, break-before-make pairs and output clamps) run
from VDDD and hold every output low while PD is high. The reset-release cell charges a
small capacitor from VDDC, so the core leaves reset only once its rail has returned. The
macro testbench runs the core as its Verilator model behind bridges, and the power and
power-down testbenches run the whole controller as kit cells.

READY shorted to the core's flip-flop
   In the first split netlist the core's ``ready`` output and the ``READY`` pin were one
   net, because SPICE folds case. The READY clamp then fought the flip-flop: at
   transistor level READY never rose and the controller drew 12 uA, while the macro
   testbench hid it behind the bridge's ideal output. Fix: ctrl_spice.py compares net
   names in lower case, and the top names the core's outputs ``core_*``.

Macro operating point at ss/-40 C
   The earlier entry named the CTAT npn13G2, but the npn is only where the failure shows.
   The zone core and bias alone converge at ss/1.08 V/-40 C with PD high, and so do the
   sampler and the buffer each added alone. With both, the hold node VH has no dc path in
   power-down but the switch's junctions, and at -40 C on ss their leakage is far below
   the solver's resolution, so the matrix is singular. Newton then diverges, the npn's
   self-heating receives a NaN power ("temperature limiting function received NaN"),
   and every node turns NaN, which is why `selft=0` and `noopiter` did not help. Holding
   VH at 0 V cures the analog blocks alone; the controller's edge cells add more such
   nodes, between two off transistors of a stack (the NOR gates with both inputs high in
   power-down). The PSP models add no conductance there and ngspice's gmin stepping
   leaves none at its end. Fix in the macro testbench: `rshunt=1e12`, 1 pA at 1 V on
   every node, which moves the held value by under 1 uV over a hold. A power-down pull-
   down of VH in the sampler would remove the first of these nodes.

Macro testbench time
   With the core as a Verilator model the macro testbench still took 9.9 minutes at
   typical. About 170 timepoints fall at each CLK edge, most of them while the clock
   gate's output switches, and chgtol=1e-16 doubles them. The macro testbench now runs
   at ngspice's default charge tolerance, 4.5 minutes at typical; its held error moved
   from 0.1354 to 0.1376 mV and its other figures by under 0.01 us or 0.001 mV.

Macro testbench near 10 minutes again after the bias grew (open)
   With kh_bias at four times its mirror area as 112 repeated 0.3/4 um units, the macro
   at slow did not finish inside its 10 minutes (signoff sim, 2026-12-23, with seven
   other simulations on the machine's eight cores), against 8.6 minutes for the build
   before under the same load. The netlist held 526 low-voltage MOSFETs, 107 of them
   the bias units. Fix: each mirror group of kh_bias is one kit instance with m set to
   its unit count, which the kit's mismatch model scales by 1/sqrt(m W L) as for m
   separate units. With that and the grouped npn instances of the entry on single-emitter
   npn below, the macro took 8.8 minutes at slow, 9.6 at typical and 9.2 at fast with
   six to nine other simulations on the machine (signoff sim, 2026-12-23), which leaves
   little margin under the 10 minutes. In the clean-clone CI run of 2026-12-23 at 65f90fc,
   with the other benches running beside it, the macro finished at slow in 9.9 minutes
   and did not finish inside 10 minutes at typical and fast, so CI failed on the macro
   rows there (open). Next steps: fewer device evaluations in the blocks that are not
   drawn (kit instances with m for repeated units of kh_ota and kh_sampler), or fewer
   timepoints at the clock edges.

Zone core read before its rail has come up at ss/-40 C (open)
   At ss/1.08 V/-40 C, VDET and VCTAT are still 0.87 V and 0.54 V below their settled
   values at the first detector reading (8th counted edge, 7.1 us after PD falls), and
   they begin to rise only 5 us after the release. The zone at READY is cold, but only
   because an unpowered detector reads as cold; the wake aid of the zone core is still
   missing.

Held error after a falling step at ss/-40 C (open)
   At slow the 0.1 V sample read after 0.5 V holds 0.53 mV below the endpoint line,
   against 0.01 mV after 0.3 V (typical 0.001 mV). VOUT is still 30 mV above its final
   value when SAMPLE falls, so the buffer is still slewing at the hold edge; charge
   drawn by its input pair after the edge is the likely cause, not yet confirmed with a
   probe on VH.

Zone core, second build
-----------------------

Operating point with PD high at ss/1.08 V/-40 C
   The first Newton pass of every operating point, in every corner and mode, reported
   "the temperature limiting function received NaN": both npn13G2 start at zero bias
   with self-heating on, and their thermal node goes to NaN. Elsewhere gmin stepping
   recovered, but with the analog blocks of the macro in power-down at ss/-40 C every
   homotopy failed and so did the transient fallback ("timestep too small"). Fix:
   `selft=0` on both npn13G2 instances. At 100 nA the self-heating is below 1 mK. The
   analog blocks of the macro (controller replaced by resistors on its outputs) then
   converge by dynamic gmin stepping at ss/-40 C and typical and directly at ff/85 C,
   all with PD high. The whole macro with the controller's gate netlist still falls
   back to a transient operating point at ss/-40 C, with the zone core replaced by
   resistors too, so that remaining failure lies outside the zone core.

Power-down leak of 92 nA at ff/1.32 V/85 C
   The leak was traced device by device from an operating point of kh_bias and
   kh_zone with PD high: eight trim-bit inverters of 0.15/0.5 um NMOS and the TEST_LO
   inverter leaked 5.5 nA each with their inputs low, and each output buffer NMOS
   leaked 7.3 nA against its drain held at VDD by the power-down pull-up. Fix: the trim
   decode gates run from a PMOS header that opens in power-down, the TEST_LO inverter
   is 2 um long, and the buffer outputs are pulled to VSS in power-down (the NOR with
   PD still holds WARM and HOT low). The zone core now draws 14.4 nA at ff/85 C and
   0.012 nA at ss/-40 C in power-down (benches/zone_powerdown.sp, schematic).

Criteria moved with the threshold skew at sf and fs
   The first rail (VBE plus a strong-inversion NMOS diode) carried VTn at full weight.
   Fix: VDET is a diode of the inverters' own PMOS unit (1/4 um) over two npn13G2 of
   ten emitters, so abs(VTp) cancels at the crossing and VTn enters only through the
   inverter NMOS chains of 1/11 um segments. The untrimmed spread over tt, ss, ff, sf
   and fs fell from 14 to 24 C to about 6 C (low) and 9 C (high). After the 27 C trim
   the errors are 0.6 / 2.9 C (typical), 2.1 / 0.6 C (slow), 5.4 / 2.9 C (fast),
   3.1 / 4.4 C (sf) and 2.4 / 4.6 C (fs), low / high, schematic, criteria bench,
   no mismatch. Typical and slow were run with an earlier stand-in for the cold
   branch (hysteresis segments shortened to 0.13 um, which read a hysteresis of
   -0.5 C at ss); the committed bench uses 10/1 um devices there.

Rail diode wired as an off device
   The first netlist of the new rail had the PMOS diode's source on RX and its drain
   on VDET, so VDET was set by the inverters' load and moved 30 mV over 1.08 to
   1.32 V (9 to 17 C of drift at ss). Fix: source and bulk on VDET, gate and drain on
   RX; the drift is now 2 C.

VCTAT load of the 1 um NMOS chains (open)
   Strong-inversion NMOS segments 1 um wide need about 500 um2 of gate for each
   inverter at 20 to 40 nA, several pF on VCTAT, and they draw a few nA of gate
   current from it. At ss/1.08 V/-40 C VCTAT and VDET are then hundreds of mV from
   their final values 8 us after PD falls (transient of kh_bias and kh_zone), so no
   wake aid of the kind planned can settle them: the npn's small-signal time constant
   alone is tens of microseconds. Narrow (0.3 um) segments cut the load fourfold but
   widened the untrimmed spread to 15 to 18 C. Not solved.

Macro held error of 241 mV at slow after the integration
   The sign-off run of the integrated macro at ss/1.08 V/-40 C gave held_error 240.8 mV.
   The zone core's gate line, pulled to VDD in power-down, took about 5 us to come down
   on 22 nA, and VCTAT then charged its several pF of NMOS gate from 11 nA. VCTAT was
   still 0.45 V, 0.18 V below its final value, 120 us after PD fell, so the detector read
   hot and the controller moved the OTA to its lowest bias at -40 C. The buffer no longer
   settled in the 2.5 us acquisition.

   Fix: a wake aid. The controller holds the new PRECHARGE output high from the reset
   release to its third clock edge (about 2.1 us), and a 0.3/1 um NMOS in kh_ctat pulls
   the zone gate line down through a few uA while it is high. Every copy then runs far
   above IZONE, so VCTAT, VDET and the line start near their working levels. In
   benches/zone_wake.sp (kh_bias and kh_zone, schematic) the detector reads cold from 7 us
   after PD falls at ss/1.08 V/-40 C and stays cold, against hot for the first 150 us
   without the aid. A second pull-up of VCTAT to VDD during the aid was tried and changed
   nothing there, so it was left out. In the macro (signoff sim macro, schematic, runs of
   2026-12-22) the zone at READY is now cold at slow, with VCTAT and VDET 10.7 and 9.6 mV
   low at the first reading, and held_error is 0.0166 / 0.0155 / 0.0586 mV at slow /
   typical / fast with READY at 18.14 us at all three. At typical and fast the zone at
   READY is hot, and the settling tail still reads warm (VCTAT 30 and 16 mV low at the
   first reading). The debounce moves the zone in operation once the core has settled.

Settling of VCTAT and VDET after PD falls
   benches/zone_wake.sp (kh_bias and kh_zone, PD falls at 5 us, mid trim code, schematic,
   signoff sim of 2026-12-22 through a scratch configuration) gives the errors 8 us after
   PD falls and the reading of the detector:

   ==================  ===========================  ===========================
   Corner              Without the wake aid         With the wake aid
   ==================  ===========================  ===========================
   ss/1.08 V/-40 C     VCTAT -598, VDET -781 mV;    VCTAT -89, VDET -80 mV;
                       reads hot until 150 us       reads cold from 7 us
   tt/1.2 V/27 C       VCTAT -210, VDET +58 mV      VCTAT -36, VDET +7 mV;
                                                    reads mid from 10 us
   ff/1.32 V/85 C      VCTAT -43, VDET +29 mV       VCTAT -15, VDET +17 mV
   ==================  ===========================  ===========================

   The runs without the aid at typical and fast are from an earlier copy of the deck
   (205 us long). Both nodes still finish their last millivolt on the npn's small-signal
   time constant (tens of us at -40 C), so the reading at READY can be one zone warm at
   typical; the debounce corrects it in operation.

Criteria run stops at slow
   The nominal criteria run at slow (signoff sim, schematic, 2026-12-22) needed the
   transient fallback for the first operating point of its first trimmed sweep at 85 C
   and then stopped at 10.75 C with "timestep too small" in the CTAT npn. The cause is
   the gain at a trip: WARM or HOT swings across the supply within about 0.1 C, and a
   1 C step left Newton too far from the next solution (a 1.08 V sweep at typical failed
   the same way at 61 C, and a fresh operating point exactly there failed gmin and source
   stepping too). Raising ngspice's dc iteration limit to 100 or 1000 and gmin to
   1e-10 made it worse (three to six fallbacks, up to four times the run time). Fix: the
   trips that set the rows are read in 0.25 C steps, the supply sweeps in 0.5 C steps,
   and a trip is taken from the sweep vectors in the control section instead of a
   measure, so a missing trip leaves no failed measure behind. The run now finishes at
   all five corners in 30 to 60 s (one core), and met the nominal rows there: 2.1 / 3.1 C
   (typical), 1.6 / 3.6 C (slow), 6.4 / 2.1 C (fast), 1.1 / 1.9 C (skew_sf) and
   2.4 / 3.1 C (skew_fs), low / high. At slow and skew_sf a few sweep points still go
   through the transient fallback, which signoff notes. Of the 100 mismatch samples in
   the clean-clone CI run of 2026-12-22 at f4331a1, 37 went through it at least once (18
   at skew_fs, 11 at slow, 4 at skew_sf, 2 each at typical and fast), so operating points
   without the fallback are not reached in every mode yet.

Single-emitter npn instances doubled the criteria time (tried, not kept)
   The CTAT diode and the rail npn were written as eight and twenty single-emitter
   npn13G2 instances, as drawn, because the kit draws one 10 % area error for an
   instance whatever its emitter count, so a grouped instance carries sqrt(Nx) times
   the mismatch of its units. Each VBIC instance brings its own internal and thermal
   nodes, and the nominal criteria run at typical took 138 s of CPU against 75 s with
   the grouped instances (signoff sim of both builds on 2026-12-23, schematic). With 105
   criteria runs in CI that is over 200 CPU minutes for the criteria alone, against a
   budget of 180 for the whole of CI. The schematic is back to one instance of eight
   emitters and two of ten, which overstates the npn part of the mismatch; the layout
   still draws single-emitter units, and LVS matches the grouped instances to them.

Criteria sweeps without the transient fallback (tried, not kept)
   With ngspice's transient fallback switched off (``optran 0 1 1 0 1u 0``), the nominal
   criteria run at slow stopped in the cold-branch trimmed sweep at 59.75 C, 0.1 C above
   the high rising trip, and at skew_fs a search operating point in TEST_HI failed gmin
   and source stepping (signoff sim and the same decks run alone, schematic, 2026-12-23).
   Raising ngspice's operating-point and dc-sweep iteration limits to 500 (itl1, itl2)
   made both converge by Newton at every point. With that the cold-branch sweep at slow
   gave a high rising trip of 59.86 C, against 59.38 C from the same sweep that had gone
   on from the fallback, 0.5 C apart. The fallback stayed off for a mismatch trial at
   typical, and there the warm-branch sweep of one sample stopped at 10.25 C, at its low
   falling trip: gmin and source stepping failed from the point before, 3000 iterations
   did not help, and a fresh sweep started at 10.25 or 11.25 C failed its first point.
   gmin at 1e-11 S instead of 1e-12 S carried that sweep through in a quarter of the
   time, moving VCTAT by at most 0.06 mV along it, but then the nominal warm-branch sweep
   at typical stopped in the same way. Since signoff voids a run on any ngspice error, a
   retry inside the testbench cannot rescue such a run. The criteria testbench therefore
   keeps the fallback as the last resort. With itl1 also at 500 each operating point
   that still failed first ran through 500 iterations in every gmin step, and a run at
   skew_fs took 9 to 14 minutes (signoff sim, 2026-12-23, eight simulations on eight
   cores), so only itl2 is raised, to 500. With itl2 at 100 the cold-branch sweep at
   slow still went through the fallback, and the nominal high error there came out
   3.88 C against 4.86 C converged by Newton, a full degree apart. Operating points
   without the fallback in every mode stay open.

   At skew_fs the fallback is mostly needed by the searches: in sample 7 eight of the ten
   search operating points went through it, all at codes next to the flip, where the
   output sits on the inverter's steep transition at 27 C. The same deck converged by
   gmin stepping alone at codes seven or more steps away. 18 of the 20 skew_fs samples
   use the fallback, and a skew_fs run took two to four times as long as one at
   typical. The searches no longer take operating points at 27 C (next entry).

Search operating points through the transient fallback at skew_fs (fixed)
   In sample 1 of skew_fs the search operating points that went through the fallback
   gave codes -9 and 0 (low and high) in 3.5 minutes, against 0.9 minutes for a sample
   without it (signoff sim, 2026-12-23, schematic). Three other searches were tried on
   the same samples (signoff sim with 2 to 4 samples at typical, slow and skew_fs, and
   single decks run alone):

   1. One dc sweep of the code position from the coldest code, each point starting from
      the one before. A step of the code switches segments in or out at once, so every
      point went through gmin stepping (about 0.85 s a point), and a typical sample took
      101 s against 40 s. It also kept the code after the flip in one typical sample,
      where WARM sat at 0.58 V, above half the supply, on its steep edge.
   2. The operating points without a reset between them, each starting from the last
      solution: 55 s against 40 s at typical, and at skew_fs the codes moved to -11 and
      +15, the npn states of the entry above.
   3. Each code position as a dc sweep of temperature from 67 C, above the trips the
      search looks for, read at 27 C. With 4 C steps and bisection it gave the codes of
      the operating points at typical and slow without the fallback, but in skew_fs
      sample 1 the low output was no longer monotonic in the code: positions 6 to 10 read
      high, low, low, low, high, with VCTAT between 0.5726 and 0.5770 V. The same
      positions swept in 1 C steps read high, high, high, low, low with VCTAT within
      0.02 mV of 0.5752 V, so the 4 C steps had landed on false npn states. With 2 C
      steps the sweep of another position in that sample stopped at its flip, 29 C,
      where gmin, source stepping and the fallback all failed ("trouble with" the CTAT
      npn13G2).

   Fix: each position is a sweep in 1 C steps from 67 C, read at 27 C. The middle
   position is swept on to 7 C, and its trip predicts the flip position (1.3 C a position
   in TEST_LO and 0.6 C in TEST_HI at tt); the search walks from there and bisects once
   the flip is bracketed, two to seven sweeps a search (three in most runs). A typical
   mismatch sample took 39 s alone on the machine, as with the operating points (40 to
   43 s). The nominal codes and errors at typical, slow, fast and skew_sf are those of the
   CI run at 65f90fc. At skew_fs the nominal codes moved from -3 and -1 to -4 and -2
   (errors 4.37 and 2.85 C to 3.16 and 1.63 C): next to the flip the reading follows the
   solver's tolerance, VCTAT differing by 0.2 mV (about 0.1 C) between sweep paths while
   the output sits on its edge. The mismatch samples read their trips
   on 0.5 C steps from 65 C, which halves their sweeps; a trip is then read to 0.25 C.

False output state just after a sweep's first point
   At slow the warm-branch sweep read the high criterion at 74.9 C: HOT was high at the
   first point, low for the next one or two and high again after. Fix: every sweep starts
   four steps early and those points are not read.

Two operating points of the npn diodes (open)
   The same netlist at tt/1.08 V/-40 C settles with VCTAT at 0.620 or 0.652 V and the
   rail npn node at 0.598 or 0.649 V, depending on the analyses run before it without a
   reset. Every other node, the IZONE gate line included, agrees to within 10 uV, the
   npn thermal nodes are at 0 and only the npn substrate nodes differ (about 12 uV). A
   lone npn13G2 diode on a current source does not show it. The testbench now resets
   the netlist before every analysis, which makes each figure repeatable. Between the
   testbench without resets and with them, the low falling trip at slow moved from 6.1
   to 8.4 C and the low error at skew_sf from 2.6 to 1.1 C. The npn currents at
   tt/1.08 V/-40 C tell the two states apart: in the fresh one the CTAT npn has IC 9.5 nA
   and IB 17 pA, in the other IC 46 nA and IB -27.7 nA, and the rail npn IC 4.0 against
   49 nA. A diode-connected device with a forward current of tens of nA cannot have a
   negative base current of that size, so the second state is a false solution of the
   npn13G2 model, reached from the previous analysis's solution. What in the model allows
   it is not found, and until it is the criteria figures carry an uncertainty of about
   2 C.

Criteria with the hysteresis live (tried, not kept)
   To read the trips on the extracted core, where the devices are renumbered and the
   hysteresis switches cannot be altered by name, we tried a testbench with no device
   alters at all. The searches were one dc sweep of the code position from the coldest
   code, and each trip came from a sweep in its own direction (hot to cold for the falling
   trips, cold to hot for the rising ones) with the hysteresis live. At typical it ran in
   54 s and gave the same codes and errors within 0.6 C (low 1.9 C, high 2.9 C). It was
   not kept, for three reasons. At slow the points just after the low criterion snapped
   held VCTAT at 0.34 V and then let it creep back over five points, with HOT high for
   three of them; the npn states of the entry above appear at every snap. Starting a
   second sweep past the snap to read the other output needed a fresh operating point at
   50 C at ss, which failed with the transient fallback. On the extracted core the npn13G2
   instances run with self-heating, because the extraction does not carry ``selft=0``, and
   the first operating point reports that "the temperature limiting function received
   NaN" before the search sweep stops at the second code. The extracted core gave the
   same untrimmed (8 and 7 C) and end-code trips (6, 38, 46 and 90 C) as the schematic at
   typical where it converged.

Mismatch spread larger than the trim range (open)
   The criterion mismatch rows (20 samples at each of the five corners) miss. In the
   clean-clone CI run of 2026-12-22 at 88affdb (schematic) 24 of 100 samples gave no
   figure, 17 of them because the high search ended at the coldest code, and the samples
   with figures reached 13.1 C at skew_fs. Attempts:

   1. First detector, rail of VBE plus an NMOS diode: untrimmed spread 14 to 24 C over
      the five corners, out of the trim range at sf and fs.
   2. Second detector, rail derived from the crossing (PMOS unit diode over two npn,
      1 um devices): nominal rows met at all five corners, 22 of 100 mismatch runs gave
      no figure (criteria testbench with measures and the transient fallback).
   3. Criteria testbench rebuilt to converge and read the trips from vectors: nominal
      rows met and counted at all five corners, mismatch misses as above.
   4. The mismatch was split by source: on the sample decks the threshold and mobility
      offsets of one group of devices at a time were set to zero with alter. kh_bias
      came first, through the IZONE current (about 0.4 codes per percent; one sample
      with IZONE 17 % low read VDET - VCTAT 12 mV low and found a code 7 steps off),
      then the rail PMOS, then the npn area; the inverter devices added almost nothing.
      Fix: kh_bias at four times its mirror area, and the trim range recentred on the
      corners' nominal codes (low inverter 23 PMOS units instead of 20, four more
      always-on segments in the high chain). In the mismatch runs of 2026-12-23 (signoff
      sim, 20 samples a corner, schematic) 96 of 100 samples give figures. Typical meets
      both rows (low up to 4.62 C, high up to 5.88 C). slow meets both on 19 samples; the
      20th found its high flip at the warmest code. fast misses the low row by one sample
      at 8.11 C (high up to 6.63 C). skew_sf meets both on 19 samples; the 20th stopped
      where the transient fallback failed. skew_fs has two such runs and two low errors
      over 8 C (9.25 and 8.12 C); its high errors reach 7.88 C. Every high error is now
      under 8 C.

   The codes found still spread with a sigma of up to 3.4 codes (low) and 5.0 codes
   (high), more than the trim range is sized for (doc/zone_core.rst). The npn13G2
   instances carry one area error for all their emitters, which overstates the npn part.
   The low error at fast is mostly systematic: the falling trip lands about 3.4 C warm
   and the hysteresis adds 3.3 C, so a retune of the TEST_LO ratio could centre it (not
   tried). Of the remaining misses, three are runs that stopped where the transient
   fallback failed, which the entry on the criteria sweeps without the fallback treats.

Zone core layout
----------------

Every port shorted to the substrate after a rebuild
   The second build of the layout matched nothing: LVS found every port on the
   substrate net. Magic loaded the kh_zone.mag left by the first build, and the
   device generator, called again with an instance name that already existed, edited
   that instance in place instead of placing a new one, so the devices stayed where
   they were and the Metal2 stubs, drawn to the new rows, ran across other rows.
   Fix: the script removes its output folder before it starts.

Gate via too close to the drain via on short devices
   With both contacts at the kit generator's spacing, a 0.13 um device has its gate
   via and Metal2 pad within 0.13 um of its source and drain pads (M1.b, M2.b, V1.b,
   846 Metal1 errors in all). Fix: the gate contact is drawn on the bottom side only,
   0.5 um from the channel, and gate stubs leave downwards while source and drain
   stubs leave upwards.

Narrow source and drain under the Metal1 area
   The generator's Metal1 on a 0.15 or 0.3 um wide source or drain is 0.063 um2,
   under the 0.09 um2 of M1.d (532 errors). Fix: a 0.2 x 0.55 um Metal1 strip on
   every source and drain pin.

npn13G2 base via against the emitter plate
   A via centred on the base strip of the kit's npn13G2 put its Metal2 pad 0.205 um
   from the emitter's Metal2 plate (M2.b, 0.21 um). Fix: the collector and base vias
   sit 30 nm further out, on the outer edge of their strips, with a Metal1 pad under
   each.

Wiring capacitance of the first routing
   At a 0.5 um track pitch the extracted core carried 6.5 pF of wiring, 1.12 pF of it
   on VDET and 0.93 pF on VCTAT, against the 10 fF estimates, mostly coupling between
   long parallel Metal3 tracks. Fix: a 1.0 um pitch, 4.4 pF in all (VDET 0.78 pF,
   VCTAT 0.67 pF) at twice the area. 0.35 pF of what is left couples VCTAT to VDET,
   the gates of the inverter legs to their own well, and is still open.

Drawn core read hot at READY time at ss/-40 C (open)
   With kayak_hold's kh_zone pointed at the drawn core through a scratch configuration
   (benches/zone_wake.sp at mid code, 2026-12-23), the detector at ss/1.08 V/-40 C still
   read hot when READY rises in the macro, 18 us after PD falls. The first stage of each
   output and its supply node carry about 0.15 pF of wire on the drawn core, and the one
   CTAT unit that feeds the stage (0.8 nA there) lifted it to the NOR's threshold only
   25 to 30 us after the wake aid. Tried: a boost PMOS from VDD to each stage's supply
   node, gated by BOOST, which was held low in power-down and during the wake aid and
   then charged by three CTAT units into a 54 fF MIM capacitor. On the drawn core the
   detector then read cold 4.2 to 5 us after PD falls at ss/-40 C. Not kept: on the
   schematic the zone_live testbench at ss/1.08 V/-40 C stopped at 61.5 us with
   "timestep too small" with the boost, and ran through without it (signoff sim and the
   same deck with the boost devices deleted, 2026-12-23). The signed-off macro benches
   simulate the schematic core, where the detector reads cold at READY at slow
   (signoff/pending, kh_zone_layout).

Output stage strength moves the trips (open)
   With the first stage of both criteria (XLOLIM, XLOBUFP/N/D and the HI ones) at half
   and at double width, the trips moved by up to 7.3 C at fast (half width, nominal
   codes, high rise 48.6 against 55.9 C), where less than 0.5 C was planned for a 2x
   change (make output-stage, schematic, doc/output_stage.rst). At typical the low
   falling trip went from 9.4 to 5.9 C at double width and to 0.9 C at half width with
   the searched code -7, and criterion_low missed there. At half width the stage devices
   sit at the 0.15 um minimum, where a narrow-width threshold shift adds to the change of
   strength, and the low falling trip at typical does not move monotonically with width,
   which points to the false output-stage states of the warm-branch sweep above. The
   cause is not found. Next step: a dc sweep of LOOUT against the stage's switching
   point on both branches for each width.

   A second stage was tried on a copy of the detector as it stood before the 23-unit low
   inverter: a PMOS pair of the inverters' unit compares the inverter output with the
   rail diode's node RX, and a 1:1 NMOS mirror behind it pulls the stage output down
   against a CTAT unit at twice W and L, half the pair's tail. In ``make output-stage``
   on that copy (schematic, 2026-12-23) every trip stayed within 0.5 C at slow and fast
   and at the high trips at typical, but the low falling trip at typical moved +1.75 C
   at half and +2.0 C at double width, both the same way, which points at the nominal
   run rather than at the stage. Not kept: the copy predates the present low inverter
   and high chain, and was not repeated on them.

Planted fault that crashed instead of failing
   The first planted circuit fault moved one of the three CTAT units that TEST_HI keeps
   onto the switched drain node, so TEST_HI kept two. At typical the trimmed high
   criterion then missed by 9.9 C, but at slow the faulted run stopped in its operating
   point (the npn at an even smaller current in TEST_HI), and signoff counts a crash as
   no catch. A larger slip of the same kind (a five-unit TEST_LO device on VCTAT) made
   every search end at an end code, so no figure was left to fail either. Fix: the
   planted fault is now the wake-aid gate wired to PD, which the powerdown row catches
   at every corner (33, 21 and 46 uA at typical, slow and fast against 0.5 uA). The
   starved npn in TEST_HI at slow is the open weakness it showed.

Live zone change testbench
--------------------------

Macro operating point lost at ss/0 C
   With PD high at ss/1.08 V/0 C the whole macro's operating point failed: dynamic gmin,
   true gmin and source stepping all failed after the first Newton pass, and the
   transient fallback stopped with "timestep too small". The macro testbench had never
   run at 0 C. Fix: the zone_live testbench sets noopiter, as the power-down testbench
   does, and the operating point converges by dynamic gmin stepping in all six runs
   (tt, ss and ff at 0 and -40 C).

No trim code moves the low criterion below 0 C
   A dc temperature sweep of kh_zone with kh_bias (schematic, warm branch) puts the low
   criterion's falling trip at 4.25, 0.25 and 2.66 C at code -15 (tt/1.2 V, ss/1.08 V,
   ff/1.32 V), so TRIM_LO alone cannot set off a zone change at 0 C. At -40 C WARM stays
   low even in the high search with code -15. Fix (testbench): zone_live wakes in the
   high search at code -15 and leaves it with code +15 in one step. At -40 C the change
   comes from leaving the search's mid bias, which puts the controller in the same state
   as a detector flip from mid.

Detector took 21 us to follow a trim step after the high search
   The first zone_live deck left the high search and set TRIM_LO from -15 to 0 in one
   step. At tt/0 C WARM fell 21 us later, because after TEST_HI VCTAT recovers only on
   the few nA of the CTAT units into the inverters' gate load. Fix: the step takes
   TRIM_LO to +15, whose trip lies below VCTAT even in the search.

A 30-segment trim step pulls VCTAT down by 30 mV
   Stepping TRIM_LO from -15 to +15 shorts 30 NMOS segments of the low inverter at once,
   and their channel charge pulls VCTAT down by 25 to 35 mV at every corner. WARM then
   falls 6.2, 6.7 and 10.0 us after the step (ff, tt, ss at 0 C), and the zone is applied
   one sample later. Fix (testbench): the measurement takes the last four samples when
   the switch comes a sample later.

CTAT node slow to return after a search at -40 C (open)
   After leaving the high search at -40 C, VCTAT was still 45 to 55 mV below its dc value
   64 us later (0.566, 0.576 and 0.532 V against 0.621, 0.631 and 0.586 V, tt, ss, ff).
   For tens of us after a search the detector sees the die as warmer than it is. The
   rows are not affected; the 27 C trim procedure must allow for this recovery.

Crossings
---------

Rising step unfinished at the hold edge with wcs MIM at fast/85 C (met, small margin)
   At ff/1.32 V/85 C the held error rises from 0.0586 mV with bcs passives to 0.205 mV
   with wcs passives (make crossings, schematic), and to 0.232 mV at 1.08 V with wcs
   passives (one extra signoff sim of the macro at cross_ff_wcs_passives with vdd=1.08).
   All of it is in the 0.5 V hold after 0.1 V. In the hot zone the buffer's rising slew
   drops from 0.186 to 0.156 V/us with the larger compensation capacitor, so VOUT is still
   52 mV (68 mV at 1.08 V) below VIN when SAMPLE falls, and the held value lands high as
   the input pair rebalances. This is the rising counterpart of the falling-step failure
   at the slow corner. Not fixed; a rising slew boost mirroring the falling one, or a
   larger hot-zone bias, would be the next step.

Continuous integration time
---------------------------

CI over its CPU budget
   The clean-clone CI run of the wake-aid build took 265 CPU minutes against 180: the
   criteria mismatch runs 119 minutes (1.2 minutes each, with transient fallbacks), the
   extracted-core criteria runs 52 minutes (two of them about 24 minutes in fallbacks),
   the power testbench 43 minutes and the macro 27 minutes. Fixes: the criteria
   testbench above (30 to 60 s a run), a netlist check that stops it at once on the
   extracted core, the power testbench cut from three sampling periods to two, and the
   macro's wake row held to the three main corners. A larger maximum step (50 ns) in the
   power testbench was tried and stopped at 31 us with "timestep too small" in the CTAT
   npn, so it keeps 20 ns.

CI over its CPU budget again (open)
   The clean-clone CI run of 2026-12-23 at 65f90fc took 360 CPU minutes (user time) and
   63 minutes on eight cores, against 180 CPU minutes and 143 in the run of 2026-12-22,
   and failed on the macro rows at typical and fast, which did not finish inside their
   10 minutes. The CPU time of each bench was not taken in that run. From the signoff
   sim runs of the same day, with other simulations beside them, the criteria testbench
   is the largest part: its 105 runs hold the 23-unit low inverter and 52-segment high
   chain and itl2 at 500, and the skew_fs mismatch runs alone took 77 CPU minutes, their
   search operating points going through the transient fallback (see the criteria
   entries above); the power testbench took 30 to 34 minutes a corner there. The next
   steps are the search by one dc sweep of the code position and fewer device
   evaluations in the blocks that are not drawn.

Testbench time, second pass (2026-12-23)
   Each figure below is user time of one ngspice run alone or beside up to seven other
   simulations on the eight-core machine (signoff sim or the same deck run by itself,
   schematic).

   * Macro testbench: 462 s at typical with a 20 ns maximum step, 451 s with 50 ns and
     460 s with 100 ns (26,869 and 22,396 output points at 20 and 100 ns). A 45 us
     profile spent 92 % of its time loading devices: 40,129 iterations over 12,540
     timepoints, 416 MOS devices of which the detector holds 251. The step stays at
     20 ns. ``make check`` now runs at most four simulations at once, since with eight
     at once the macro at typical and fast ran past its 10 minutes in the CI run above.
   * Power testbench: with the charge tolerance at 1e-14 (with and without the node
     shunt), 1e-15, 5e-16 and 3e-16 instead of 1e-16 the run stopped with "timestep too
     small" in the CTAT npn13G2, at 2.14 us (first clock edge after PD falls), 3.14 us
     and 18.1 us. With one sampling period instead of two the run took 1342 s against
     1441 s, because the cost is spread over the wake-up (200 s for the first 4 us), and
     gave 4.83 uW against 5.39 uW, the second period's 0.1 to 0.5 V step drawing more.
     It keeps two periods and 1e-16.
   * Power-down testbench: 688 s for the three corners. Without the comparison run with
     the clocks stopped it took 666 s, and averaged over one SAMPLE period (ten CLK
     periods, 5 to 15 us) instead of two it took 385 s, with the same figures to four
     digits (0.2188 uA at fast, 0.00666 uA at slow).
   * Criteria testbench: every ``reset`` re-expands the netlist, about 1 s (ten resets
     took 11.4 s against 1.2 s for none), and a search operating point takes about 2 s
     (1,118 iterations of gmin stepping). The searches are now sweeps (entry above).
   * The zone_edges testbench took 447 s for its three corners and the zone_live
     testbench about 5 minutes a run, six runs.


CI of 2026-12-23 at 0d24f52: 272 CPU minutes (open)
   The clean-clone run with four simulations at once passed (exit 0) in 73 minutes on
   eight cores and took 16,341 s of user time, 272 CPU minutes against the budget of
   180. Time of each testbench, summed over its runs from the start of each deck to the
   end of its log (four at once, so close to CPU time): criteria 142 minutes for 105 runs
   (typical 21, slow 19, fast 23, skew_sf 17, skew_fs 61), power 47 (typical 1570 s,
   fast 1269 s), zone_live 36 (six runs of 317 to 394 s), macro 28 (562, 525 and 562 s
   at typical, slow and fast, under the 10 minutes of each run but with little room),
   zone_edges 7, power-down 5, sampler, noise and stability 1.4 together. A criteria run
   took 29 to 137 s at the four corners other than skew_fs and 36 to 481 s at skew_fs,
   where 16 of the 21 runs went through the transient fallback one to eleven times.
   Seven mismatch samples gave no figure: five at skew_fs whose low search sweep stopped
   at a flip after the fallback, one at slow whose high search flipped at the end code,
   and one at skew_sf (next entry). Entries below record what was tried on the criteria
   testbench's cost; none brings the run under the budget, so the budget stays open.

   The next clean-clone run, at 6a5d85e (the fix of the next entry), passed as well (exit
   0) in 74 minutes and took 16,670 s of user time, 278 CPU minutes. Summed run times:
   criteria 149 minutes (typical 21, slow 20, fast 25, skew_sf 19, skew_fs 63; 27 of the
   105 runs used the transient fallback), power 47 (1629 s and 1209 s), zone_live 35
   (323 to 369 s a run), macro 28 (566, 531 and 583 s), power-down 6, zone_edges 6.
   Under the budget of 180 minutes the criteria testbench would need to fall to about 50
   minutes, a third of a minute a run, with the other testbenches as they are.

Mismatch trip sweeps from 65 C hid a high rising trip (fixed)
   To halve their cost the mismatch samples swept their trimmed trips from 65 C instead
   of 75 C. In skew_sf sample 12 of the run above the high rising trip lies at 68.25 C,
   so HOT was already low at the first point read and the run printed no high error. From
   75 C the same deck gives a high error of 13.25 C (high code +8, falling trip 63.75 C;
   the deck run alone, schematic), a miss of the mismatch row that the shorter sweep had
   hidden. The mismatch samples start at 75 C again, still in 0.5 C steps. In the CI run
   at 6a5d85e that sample prints 13.25 C, and slow sample 8, which had given figures from
   65 C, now stops in its warm-branch sweep at 8 C, where the transient fallback failed at
   the low flip ("trouble with" the CTAT npn13G2): which sample meets such a point moves
   with the sweep's path.

Criteria sweeps in 0.1 C steps (tried, not kept)
   The sweep of skew_fs sample 4 that stopped (low search, TEST_LO, code position 12)
   failed Newton next to its flip at 1, 0.5 and 0.25 C steps alike, with three transient
   fallbacks each: in 1 and 0.5 C steps it stopped at 29 and 30 C after 78,000 and 80,000
   iterations (about 130 s), and in 0.25 C steps it reached 27 C after 47,000 iterations
   (94 s). In 0.1 C steps it took 1,550 iterations and 6.7 s, with no fallback, and the whole
   sample then gave figures (4.57 and 2.96 C). Every sweep of the testbench in 0.1 C
   steps, with the later search sweeps started at 47 C, gave the codes of the CI run at
   typical in four samples, but a typical sample took 61.5 s against 36.8 s (the two
   decks run side by side), and at skew_fs the high codes moved (nominal -2 to +1,
   sample 1 -4 to 0, sample 2 +7 to +9 with a high error of 8.05 C). Those moves come from
   the next entry. Search sweeps in 0.5 C steps with the later ones from 47 C took 51.5 s
   against 49.3 s for the committed deck (four decks at once), and the trimmed sweeps in
   0.25 C instead of 0.5 C steps made no measurable difference (51.0 s), so the cost sits
   in the operating points and resets, not in the sweep points. The testbench keeps
   1 C search steps from 67 C.

Second state of the CTAT diode in TEST_HI at skew_fs (open)
   In the nominal skew_fs deck at code 0 in TEST_HI, a sweep from 67 C in 0.1 C steps
   reaches the HOT flip at 28.9 C, where the point fails Newton, gmin and source stepping
   and goes through the transient fallback. The fallback lands on a state with VCTAT at
   0.277 V instead of 0.488 V and HOT high, and the following points keep it by Newton
   from point to point down to 27 C (0.286 V), so it is a solution of the netlist, not a
   solver stop. Code positions 13, 14 and 16 swept the same way flip at 27.55, 27.35 and
   29.3 C and stay in the usual state; position 14 also went through the fallback once. It makes the skew_fs high search depend on the path of its sweeps.
   Where the CTAT current goes in that state was not traced; the wake aid of the zone
   core has not been run against it.

Operating-point cost of the criteria testbench (tried, not kept)
   A criteria sample is about ten analyses, each a reset (about 1 s) and a fresh
   operating point of the zone core by gmin stepping: 670 to 2,700 Newton iterations at
   temperatures from 0 to 100 C (typical sample 1, decks run alone; 2,700 at 0 C). A point
   next to a trip that fails Newton within itl2 (500) goes on to dynamic gmin stepping,
   about 1,700 iterations in all; with itl2 at 100 the same sweep took 2,000 iterations
   fewer, so the limit also bounds each gmin step (itl2 stays at 500, entry on the sweeps
   without the fallback). Tried on the same decks: a gmin
   stepping factor of 3 and 30 (659 and 1,151 iterations against 671), ngspice's fixed
   gmin stepping in 10 or 20 steps (4,245), source stepping alone (10,928, and a false
   state of VCTAT), a nodeset of all 214 nodes from a solution at the same temperature
   (no change: Newton still failed and gmin stepping ran), gmin at 1e-11 S (the operating
   point went through the transient fallback) and 1e-10 S (the sweep of skew_fs sample 4
   still went through it three times), and a node shunt of 1e-10 S and
   1e-11 S (1,924 and 1,945 iterations against 3,637 for a whole trimmed sweep, but the
   shunt moved the trips by 1.0 to 2.25 C and 0.25 C, and VCTAT by 1.2 and 0.12 mV). None is
   kept. The cost follows the iteration count: an earlier profile of the testbench spent
   93 % of its time loading the devices of the 316-device core.

Zone core on the extracted layout
---------------------------------

Criteria testbench stopped on the extracted core (fixed)
   The testbench set each trip's static hysteresis branch by altering the hysteresis
   devices by their schematic names, and an extracted core renumbers its devices, so it
   stopped at its netlist check with no figures. Fix: bench switches on nets, static
   within an analysis, hold LOOUTB and HIOUTB low for the warm branch and short the
   hysteresis segments lon15 to lon18 and hin19 to hin22 for the cold branch. The trips
   are read on LOOUT and HIOUT against each output stage's threshold, taken from the
   stage's own forced sweep at 27 and 60 C. Samples are told apart by the reference
   device of kh_bias, which stays a schematic. Typical nominal on the schematic gives
   3.79 and 2.05 C against 3.88 and 2.12 C with the alters.

Extracted npn13G2 with self-heating (fixed)
   Magic's extraction drops the instance parameter selft=0, and the first operating
   point printed that the temperature limiting function received NaN. ``make extracted``
   writes the extraction with selft=0 put back, and both configurations simulate it
   (``extracted`` key). With self-heating left on every criteria figure agreed within
   0.0002 C at typical.

Extracted criteria runs twice as slow as the schematic (fixed)
   A criteria run on the extracted core took about 92 s against about 34 s on the
   schematic (typical nominal, three runs at once), most of it in the 20 single-emitter
   npn13G2 units of the rail: dropping the four dummy units alone gave 92 s as well. The
   simulated netlist merges the parallel units into instances of up to ten emitters, as
   the schematic groups them, and drops the dummy units with every terminal on one net:
   53 s a run, figures within 0.01 C.
   A merged instance carries one area error for all its emitters, as the schematic's
   instances do, so the mismatch runs overstate the npn spread.

Drawn core wiring over its net budgets (open)
   The redrawn core (14,661 um2, 915 fF of wiring in all) still carries 236 fF on VCTAT
   and 69 fF on VDET against 150 and 50 fF. Magic's extraction rules count about 96 fF of
   the chains' 1,100 um2 of gate as wiring on VCTAT, and the legs' VCTAT gates couple
   about 30 fF to their VDET well; halving the leg width brought that only to 26 fF.
   Chain segments of 0.3/3.3 um give 124 fF on VCTAT on a copy, but narrow chains break
   the criteria search (next entry).

Zone core wake-up
-----------------

Wake-up read from a 13 pF VCTAT (open)
   The chains' 1,100 um2 of gate on VCTAT, fed by the CTAT units at about half of IZONE
   (14.5 nA at ss/1.08 V/-40 C), give C x UT / I of about 20 us at slow and 6 us at
   typical, against 5 us between the end of the wake aid and the first reading. After
   the aid the chains' gate charge and the coupling from VDET pull VCTAT below its
   settled value, so at the first reading it is 40 mV low at typical (zone hot, where
   it should be mid) and 80 mV low at slow (schematic, zone_wake). Tried, none kept:

   - Chain segments of equal W/L and smaller area, from 0.5/5.5 to 0.15/1.65 um, settle
     in time (0.2/2.2 um: under 0.5 mV at the three corners, zone cold, mid and hot).
     Their threshold moves twice as far between the process corners (tt to ss +69 mV at
     0.2/2.2 um against +35 mV at 1/11 um), so the untrimmed high trip falls to -13 to
     -21 C at slow, where the high search ends at code +15, and at fast it finds no
     flip at the first code.
   - TEST_HI keeping 2 of the 14 units: fast mended (high error 2.9 C), typical broken
     (code +9, 11.4 C).
   - Twice the CTAT current with 0.4/4.4 um segments: 3.9 mV at the first reading at
     slow, read two cycles later 1.7 mV, with the search problems above.
   - An NMOS and a PMOS follower driving the chains from a copy of VCTAT: neither had
     the headroom at 1.08 V and -40 C.

TEST_HI ratio leans on the chains' gate leakage (open)
   The 1/11 um chains draw about 2 nA of the 14.5 nA CTAT current at slow, and VCTAT
   settles 2.9 mV lower than with 0.2/2.2 um chains. The TEST_HI ratio was set on the
   present chains, so a high search with narrow chains loses that leakage as well.

Macro probes under kayak_hold named no net (fixed)
   signoff rewrites an inner name such as xzone.xdet.vdet only where the zone core is an
   instance of the deck itself. Under kayak_hold (xdut.xzone.xdet.vdet) the macro's VDET
   probe met no net on the extracted core and read 0 V through the node shunt. The probe
   now sums both names, and the macro figures stop when a probe reads under 0.2 V.

Wire estimates refused by the drawn core's LVS (fixed)
   The estimated wire loads of the compact drawing were first put in kh_ctat and
   kh_detector, and LVS of the drawn core refused them as ideal elements. They sat in a
   copy of kh_zone while the macro benches simulated the schematic, and went with it
   once kayak_hold.toml gave kh_zone its layout.

Bias legs
---------

Idle legs drew the cold-zone current (fixed)
   An idle leg ran into a dump at VDD, so the legs drew 12 x IREF in every zone: 1.24 uA
   at typical in the hot zone and 3.03 uA at fast, about 4 uW of the 13.08 uW there.
   A source switch on each idle leg, opened by the controller as soon as the reading
   agreed with the zone, kicked the bias line when it opened at READY: VOUT moved by
   +2.1 and -0.8 mV and settled 1.16 us after READY (wake_ready_settled missed at
   typical). Leaving the idle drain floating with both switches open, at the same
   moment, still gave 1.35 us. Fix: the controller parks and unparks the legs only from
   the fourth clock edge after a sample fall to the second after the next rise, after
   the SAR has taken the held value, and a parked leg's drain floats. At fast the dumps
   now draw 0.003 uA and the power is 9.39 uW (extracted zone core, 2026-12-23).

Leg moves after READY with SAMPLE running (fixed at slow and fast, open at typical)
   The macro testbench held SAMPLE high over the whole wake-up, and the controller moves
   no leg while SAMPLE is high, so the first park came after its window. With SAMPLE
   at 100 kS/s through the wake-up (wake_sampling) the idle legs were parked on the
   first allowed edge after READY. The falling drains of legs B and C pull the IREF gate
   line down by 32 mV, leg A's current into the OTA drops by 46 % for about 0.5 us, and
   VOUT moved by 5.3 mV at fast. It was back within 0.25 mV only 20.28 us after the
   release (READY in a hold) and 20.27 us (READY in a track phase). Fix: the wake-up
   parks the unused legs on the edge that confirms its reading, together with the zone,
   eight cycles before READY. Slow and fast now show no leg move after READY and stay
   within 0.01 mV of the late sampling period (wake_sampling, signoff sim, extracted
   zone core).

   At typical the zone at READY is hot where it should be mid (zone_at_ready). The
   reading turns mid one cycle after READY, the legs are unparked, B is steered onto the
   OTA nine cycles later and C is parked again, and VOUT moves by -3.5, -6.9 and +3.7 mV.
   The output is in the band from 30.21 us (READY in a hold) and 35.21 us (READY in a
   track phase). Tried, none kept, on the bias, sampler and buffer alone with the
   same three moves at typical:

   - Switch gates ramped linearly over 1 and 3 us instead of 5 ns: VOUT still moved by
     up to 6.4 and 5.1 mV, because a switch in weak inversion turns over in a small part
     of the ramp.
   - A capacitor of 2, 6 and 20 pF from IOTA to ground (ideal capacitor, to size it
     first): 4.2, 2.3 and 0.92 mV.
   - A later wake-up reading, by analysis only: HOT falls 14.19 us after the release,
     so the earliest move on two agreeing synchronised readings of mid comes on the
     19th edge with READY, 18.14 us after the release, and VOUT then takes 2.1 us to
     settle, past 20 us.

   In the hot zone the start of each track phase also differs from the mid zone's by
   1.0 mV, so the row at typical can be met only once the zone at READY is right.

Power testbench that printed nothing (not repeated)
   Two power runs started together in one work tree stopped right after their first
   operating point with no figure and no message. The same decks run again one at a
   time gave their figures; the cause was not found.
