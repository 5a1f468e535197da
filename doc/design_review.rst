Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second reading
added the cases R1 to R4. A review of the corners build, which read the build and ran it
again, added findings 25 to 34, a wake-up run with SAMPLE running added finding 35, and the documents for a user added finding 36. Each line gives the failing case, its severity, what the
design does about it and the test or run that covers it. A covering test marked
"not built yet" stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 1
     - An inverter on VDD moves its crossing by 0.57 to 0.67 of a supply step, 33 to
       44 C over 1.08 to 1.32 V, so a cold part at 1.32 V gets the mid bias.
     - blocking
     - Inverters sit on the local rail VDET (npn plus NMOS-diode shunt fed by an IZONE
       copy) with level shifters to VDD; VCTAT lowered to about 0.56 V at 10 C.
     - ``criteria`` prints ``low_drift_c`` and ``high_drift_c`` at every corner (exists;
       2.0 to 3.0 C at the five corners, falling trips, signoff sim of 2026-12-23). Macro runs with the live
       detector at ss/1.32 V/-40 C, tt/1.32 V/-30 C, ff/1.32 V/-40 C and ff/1.08 V/85 C
       and with passives against transistors: ``make crossings``, results in
       ``doc/crossings.rst`` (every row met).
   * - 2
     - A binary NMOS trim cannot reach 27 C and its code offset depends on the corner,
       leaving up to 8.7 C after a one-point trim.
     - blocking
     - Search modes scale the CTAT current by fixed ratios of repeated units (7.1 and 1/9
       from the simulated slope), so the code found at 27 C is final; sign-magnitude
       codes, shorted NMOS segments one way and PMOS legs the other.
     - ``criteria`` prints the untrimmed error, the code found and the step at every
       corner and over 20 mismatch samples; a flip at an end code gives no figure (exists).
   * - 3
     - Every weak-inversion current source adds 2qI, F = 4, and the zero widens the
       noise bandwidth: 143 to 161 uV at fast/85 C with Cc = 1.5 pF.
     - blocking
     - Cc 2.2 pF, degenerated or strong-inversion sources, zero cancelled,
       n F B <= 4.5.
     - ``noise`` in every zone at every corner, with per-device contributions;
       ``stability`` after the compensation change (exist).
   * - 4
     - A running CLK in power-down toggles the reset flip-flops: about 0.8 uA against
       0.5 uA at fast/1.32 V/85 C.
     - blocking
     - CLK is gated by PD in the first cell at the controller input (an OR that holds
       the clock high). The clock's share is now small; the cells' own leakage (0.77 uA
       at ff/85 C) went with the header of finding 15 (``doc/failures.rst``).
     - ``powerdown`` with CLK and SAMPLE running at 85 C on every corner (exists; met at
       typical, slow and fast, see 15).
   * - 5
     - Switching a leg's gate onto the shared bias line dips it by 0.1 to 0.2 V and can
       land in the hold.
     - major
     - Leg gates stay on the bias line and legs are steered at their drains by
       break-before-make pairs; zone applied after a SAMPLE fall or after 16 idle
       cycles; detector hysteresis of at least 1 C.
     - ``zone_edges`` rows zone_edges_step_0c and zone_edges_step_m40c (legs stepped
       3 us into a hold at 0 and -40 C) and ``zone_live`` rows zone_live_0c and
       zone_live_m40c (the whole macro changing zone in operation, legs switched 3.6 us
       into a hold), all at typical, slow and fast (exist).
   * - 6
     - With readings only at SAMPLE edges, a part kept idle while it cools starts the
       next burst in the wrong zone.
     - major
     - WARM and HOT are read every CLK cycle with an 8-reading debounce and the idle rule.
     - Controller bench case with SAMPLE low for 1 ms while WARM and HOT change: not
       built yet.
   * - 7
     - Controller power and the hot-to-typical ratio were understated.
     - minor
     - Controller budget 0.65 uW; budgets recomputed.
     - ``macro`` prints ``controller_power_uw`` apart at every corner (exists).
   * - 8
     - Strong-inversion folding sinks leave the input pair 0.01 to 0.06 V of VSD at
       VIN = 0.1 V on fast/85 C.
     - major
     - Sinks near moderate inversion (VDsat <= 0.16 V), noise taken in degenerated
       PMOS sources.
     - ``noise`` at VIN = 0.1 and 0.5 V (exists). OTA dc sweep printing the pair's VSD
       minus 4 UT: run once outside CI, not built as a bench yet.
   * - 9
     - In power-down legs B and C keep sinking from VDD into their dumps, at least
       1 uA at 85 C.
     - blocking
     - Every ON and DUMP is low in power-down and the IREF diode keeps the line biased.
     - ``powerdown`` at 85 C on every corner with IREF flowing (exists). The slow
       macro run's bias-line settling time: not printed yet.
   * - 10
     - A zone change started from the synchronised SAMPLE rise lands 0.5 to 1.5 us into
       the hold with a leg drain floating for a cycle.
     - major
     - Applied on the second CLK edge after the synchronised SAMPLE fall;
       break-before-make by gate delays.
     - ``zone_edges`` step rows with the legs switched 3 us into a hold (exist).
       Controller bench stepping the SAMPLE phase in 50 ns steps: not built yet.
   * - 11
     - A rail that falls with temperature eats the detector slope, landing the low
       criterion 12 C off.
     - major
     - NMOS diode of the shunt in strong inversion, VDET flat within 0.3 mV/K, search
       ratios from the simulated slope.
     - ``criteria`` prints dVDET/dT, dCV/dT and the net slope at every corner (exists).
   * - 12
     - The inverters' crossing current and long trim legs break the power budget.
     - major
     - Long NMOS from series segments trimmed by shorting, the other sign and the
       hysteresis on PMOS legs.
     - ``criteria`` prints the zone-core current and the step in C for every code (exists).
   * - R1
     - At the skewed sf and fs corners VTn and abs(VTp) move apart, and 13 mV of opposite
       shift uses up a 15 C trim.
     - major
     - The trim range must be sized from the untrimmed error found at sf and fs. Run
       once outside CI: the untrimmed criteria move 14 to 16 C there and the trim runs
       out (still open).
     - ``criteria`` at sf and fs, run outside CI, figures in ``doc/failures.rst``.
       A project row at those corners: not built yet.
   * - R2
     - Alternating 0.1 and 0.5 V samples let the endpoint fit absorb incomplete
       settling (1 % residue reads as zero error).
     - major
     - The endpoints are read after repeated samples of the same level, and 0.1, 0.3
       and 0.5 V are each read after a different level.
     - ``macro`` sequence 0.5 0.5 0.1 0.1 0.3 0.5 0.3 0.1 0.5 and
       ``tests/test_macro_figures.py`` (exist).
   * - R3
     - READY rises at 16 us at the slow corner while VOUT settles at 18 us, and the wake
       row accepts it.
     - major
     - The controller waits 8 CLK cycles for the OTA instead of 6, so READY rises 18
       to 19 us after PD falls.
     - ``macro`` prints ``ready_unsettled_us``, the time READY is high with VOUT outside
       0.25 mV, held to zero by a project row (exists).
   * - R4
     - A one-way temperature sweep never checks the cooling trip point, which may sit
       outside 8 C with large hysteresis.
     - major
     - The criteria error is the larger of the rising and falling trip errors.
     - ``criteria`` reads both trip points, each on its own static hysteresis branch,
       because a dc sweep cannot follow the snap (exists).
   * - 13
     - The whole macro gave no figure at the slow corner: its operating point with PD high failed, and a run past it took over 100 minutes.
     - blocking
     - The controller's synchronous core runs through d_cosim as a Verilator model, with every kit cell that drives an analog net kept as transistors. The singular operating point came from nodes between two off devices, whose leakage lies below the solver's resolution; a 1 TOhm shunt on every node fixes it (doc/failures.rst).
     - ``macro`` at typical, slow and fast (exists): held_error 0.0143 / 0.0156 / 0.0567 mV at typical / slow / fast, 9.4 / 8.9 / 9.7 minutes a corner on one core with four simulations at once on eight cores (schematic, CI run at 6a5d85e, 2026-12-23).
   * - 14
     - The macro bench took 35 to 60 minutes a corner.
     - major
     - As 13. Active power comes from a separate bench with the whole controller as transistor cells.
     - ``power`` at typical and fast (exists; 27 minutes at typical and 20 at fast over the wake-up and two sampling periods, CI run at 6a5d85e). That CI run took 74 minutes on eight cores and 278 CPU minutes, over the budget of 180 (doc/failures.rst).
   * - 15
     - Power-down current failed at fast: 0.92 uA, 0.77 uA of it the controller's cells.
     - blocking
     - A header cuts the controller's rail in power-down and always-on cells hold its outputs low. The zone core's leak was traced device by device to trim inverters and output buffers; the trim decode now runs from a header and the buffers are pulled low in power-down (14.4 nA at ff/85 C, doc/failures.rst).
     - ``powerdown`` at typical, slow and fast (exists).
   * - 16
     - The criteria left the trim range at sf and fs (untrimmed 11.7 to 24.2 C).
     - blocking
     - Second detector: the rail is derived from the crossing, a PMOS diode of the inverters' own unit over a divided VBE, so the PMOS threshold cancels.
     - ``criteria`` at the five corners (exists). The nominal rows are met at all five; in the mismatch runs of the CI run at 6a5d85e (schematic) 93 of 100 samples give figures, with one low error over 8 C (8.20 C at fast) and one high error (13.25 C at skew_sf), so the mismatch rows stay in signoff/pending (doc/failures.rst).
   * - 17
     - The detector trips on its output stage, on the slow tail of the inverter's low level.
     - major
     - Output stage from VDD through a starved IZONE copy, with a diode that lifts its threshold to mid-rail of VDET.
     - ``make output-stage``, results in ``doc/output_stage.rst``: a 2x change moves trips by up to 7.3 C, not the 0.5 C planned (signoff/pending, doc/failures.rst). In the CI run at 6a5d85e the nominal criteria runs used the transient fallback at slow and fast (one point each) and skew_fs (three), and 24 of the 100 mismatch samples used it at least once (15 of them at skew_fs); six samples stopped where it failed (doc/failures.rst).
   * - 18
     - The held value depended on the acquisition length (0.295 mV off the line at fast after the 30 us wake acquisition).
     - major
     - Boost-node leaks cut, so the boosted gate holds during long tracking. held_error counts every hold, the wake hold included.
     - ``sampler`` row sampler_pedestal_shift (exists) and ``macro`` held_error over every hold (exists).
   * - 19
     - The zone rail settled after the controller read it at a cold wake-up, so a cold part could start in a warmer zone.
     - major
     - Wake aid (see 23). At ss/1.08 V/-40 C the zone at READY is cold and the detector stays cold afterwards.
     - ``macro`` at slow prints zone_at_ready = 0 (exists, signoff sim of 2026-12-23).
   * - 20
     - Hot-corner power was twice the typical power.
     - minor
     - The power bench prints each block's supply current.
     - ``power`` at fast prints each block's current: 13.08 uW, 2.43 times the 5.39 uW of typical, with the OTA at 4.40 uA, kh_bias at 3.03 uA, the zone core at 0.95 uA and the controller at 1.97 uW (signoff sim of 2026-12-23, schematic). The 1.5 times target is not reached.
   * - 21
     - A rail of VBE plus a PMOS diode does not fit under 1.08 V at ss/-40 C.
     - blocking
     - Rail derived from the crossing over a divided VBE (second detector).
     - ``criteria`` prints VDET at every corner (exists).
   * - 22
     - Narrow devices keep a corner-dependent threshold that no diode cancels.
     - major
     - One 1 um PMOS unit for the rail diode and both inverters, skew set by unit counts, NMOS segments 1 um wide.
     - ``criteria`` at the five corners (exists; nominal rows met, mismatch rows pending, see 16); crossing equation in ``doc/zone_core.rst``.
   * - 23
     - Waiting for the zone rail would push READY past 20 us.
     - major
     - Wake aid: the controller's PRECHARGE output is high from the reset release to the third clock edge, and a 0.3/1 um NMOS pulls the zone gate line down through a few uA, so every copy starts far above IZONE. READY stays at 18.14 us.
     - ``macro`` at slow prints vctat_read_error_mv and vdet_read_error_mv (-5.1 and -4.2 mV, signoff sim of 2026-12-23) and zone_at_ready (exists); benches/zone_wake.sp (outside sign-off).
   * - 24
     - The switched controller rail's wake-up was simulated nowhere at slow.
     - major
     - The header, the rail and the reset-release cell are transistors in the macro bench, and the core's reset comes from that cell through a bridge.
     - ``macro`` at slow prints rail_90_us 0.0016, reset_release_us 0.0096 and first_edge_us 0.138 (exists).
   * - 25
     - The criteria testbench altered the hysteresis devices by their schematic names, which an extracted core renumbers, so the extracted criteria rows gave no figures. The extracted npn13G2 lose ``selft=0``.
     - blocking
     - The testbench sets each trip's static branch through nets (LOOUTB and HIOUTB held low for the warm branch, the hysteresis segments shorted for the cold one) and reads the trips on LOOUT and HIOUT against each output stage's threshold from its own sweep. ``make extracted`` writes the extraction with ``selft=0`` put back and both configurations simulate it.
     - ``criteria`` of signoff/kh_zone.toml at the five corners on the extracted core (exists, rows criterion_low and criterion_high). tests/test_npn_selft.py.
   * - 26
     - The drawn core was 134,200 um2 for 4,440 um2 of devices, with 5.03 pF of wiring and 44 gates over the antenna ratio.
     - blocking
     - Redrawn from shared-diffusion stripes around a VCTAT and VDET spine: chains as poly-column matrices, mirror and legs in common-centroid stripes with dummies, npn units in a centroid grid, each gate's PMOS over its NMOS.
     - ``make layout`` prints the area and the wiring of each net: 14,661 um2, 915 fF in all, VCTAT 236 fF and VDET 69 fF against 150 and 50 fF (open, ``signoff/pending`` kh_zone_layout). ``make antenna`` runs the kit's antenna deck as part of ``make check`` (clean). DRC, LVS and the planted layout fault in signoff/kh_zone.toml.
   * - 27
     - The zone at READY is read before VCTAT has settled, hot at typical where it should be mid.
     - blocking
     - Open. Chain segments of equal W/L and smaller area (down to 0.2/2.2 um) settle in time at the three corners, but their threshold moves about twice as far between process corners and the high-criterion search then runs out of codes at slow and finds no flip at fast. A follower driving the chains from a copy of VCTAT had no headroom at 1.08 V and -40 C.
     - ``macro`` prints zone_at_ready and the VCTAT and VDET errors at the first reading (exists; extracted core: hot, mid expected, -32.6 mV at typical; cold at slow; hot at fast). ``signoff/pending`` zone_at_ready.
   * - 28
     - The trimmed criteria follow the reference current's temperature law.
     - major
     - Open; no crossing independent of the law to first order is designed yet. The datasheet must state the law the criteria need.
     - Stretch rows criterion_low_reference_law and criterion_high_reference_law of ``criteria`` with a PTAT (law 1) and a flat (law 2) IREF at the five corners (exist; typical, PTAT: 11.2 and 19.8 C).
   * - 29
     - The output stage still sets the trip.
     - major
     - Not repeated on the present circuits.
     - ``make output-stage`` (exists, last run 2026-12-22, ``signoff/pending`` output_stage).
   * - 30
     - A transient can end on a state of the npn13G2 diodes that a fresh operating point does not give.
     - major
     - The wake-up testbench ends with a fresh operating point at the same conditions and compares.
     - ``zone_wake`` rows zone_wake_vctat and zone_wake_vdet, at most 1 mV at typical, slow and fast (exist; missed at slow by 18.7 and 15.5 mV on the extracted core, ``signoff/pending``).
   * - 31
     - The macro's controller rail returned unloaded, and TRIM_TEST reached the search decode without a synchroniser.
     - minor
     - VDDC carries 0.9 pF and 1.5 MOhm in the macro testbench, standing for the transistor core's charge and mean current at typical. The search decode passes through two flip-flops.
     - ``macro`` prints rail_90_us (exists; 0.0042 us at slow on the extracted core). PD released at swept CLK phases belongs to the controller's own bench (not built yet, ``signoff/pending`` controller_bench).
   * - 32
     - CI was over its CPU budget (278 minutes against 180), most of it in the criteria testbench.
     - major
     - Criteria testbench without resets, with the stage outputs held, 0.5 C search steps, itl2 at 100 and a flip predicted from every sweep: 30.3 CPU minutes for its 105 runs on the schematic, no transient fallback. The extracted core is simulated with its parallel npn13G2 units merged, which halved a run's time. The power window is one sampling period.
     - ``time .ci/run`` on a clean clone (README, Results).
   * - 33
     - The bias legs drew the cold-zone current in every zone, the idle ones into their dumps.
     - major
     - A leg the zone does not use is parked, its drain left floating with both switches open, once the reading agrees with the zone, and runs into its dump again while a new zone is debounced. The wake-up parks on the edge that confirms its reading (finding 35). In operation the controller parks and unparks only from the fourth clock edge after a sample fall to the second after the next rise, since each move kicks the bias line (a source switch tried first broke the wake row by 1.16 us at typical).
     - ``power`` prints bias_ua, the dumps' current: 0.003 uA at fast in the hot zone (extracted core). zone_edges step rows and zone_live (exist, met at three corners).
   * - 34
     - The typical power was not taken in the settled zone.
     - major
     - The window is the sampling period from 26 us, after the legs are parked, and the testbench prints the legs' zone over it. The zone at READY is still hot at typical (finding 27), so the window still holds a zone change.
     - ``power`` prints legs_zone_min and legs_zone_max (exist; 1 and 2 at typical). ``signoff/pending`` power_window.
   * - 35
     - With SAMPLE running through the wake-up, the first leg park after READY moved VOUT 5.3 mV at fast.
     - major
     - The wake-up parks with its confirmed zone, eight cycles before READY.
     - ``wake_sampling`` rows (met at slow and fast; typical open with zone_at_ready).
   * - 36
     - Clock, trim procedure and power-up were not documented; a search stepped downward or read early, or a supply ramp with PD low, misses the rows.
     - minor
     - README, Pins and operation.
     - ``make trim-search`` (outside CI).
