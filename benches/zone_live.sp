zone_live: whole macro with the zone changed in operation by a trim step at constant temperature
.include ../circuits/kayak_hold.spice
.include ../build/kayak_ctrl_edge.spice
.include ../build/kayak_ctrl_cosim.spice
.include ../circuits/kayak_ctrl_rail.spice

* CONTROLLER CORE
.model kayak_ctrl_cosim d_cosim simulation="$ROOT/build/kayak_ctrl_core_cosim.so"

* SOLVER
* Charge tolerance and node shunt as in the macro testbench. At ss/0 C gmin and source stepping
* both fail after the first Newton pass from zero, so the operating point starts with gmin
* stepping, as in the power-down testbench.
.option chgtol=1e-14
.option rshunt=1e12
.option noopiter

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLS
* PD is released at 0.5 us and READY rises 18.6 us later, or a cycle later when the wake-up
* reading changes while it is confirmed. SAMPLE runs at 100 kS/s and falls at 1.5 us plus a
* multiple of 10 us.
VPD PD 0 PWL(0 {vdd} 0.5u {vdd} 0.505u 0)
VCLK CLK 0 PULSE(0 {vdd} 0.137u 5n 5n 0.495u 1u)
VSAMPLE SAMPLE 0 PULSE(0 {vdd} 9u 5n 5n 2.495u 10u)

* TRIM STEP
* No trim code alone moves the low criterion below 0 C (a dc sweep of the zone core puts the
* falling trip of the coldest code at 0.3 to 4.3 C over the three corners), so the part wakes in
* the high-criterion search (TRIM_TEST = 10) with TRIM_LO at -15. TEST_HI cuts the CTAT current,
* WARM is high at 0 C and the controller holds the mid bias. At 20.6 us, after READY, TRIM_TEST
* returns to 00 and TRIM_LO4 falls, which takes TRIM_LO to +15, and WARM falls once VCTAT is
* above the warmest code's trip. The NMOS segments shorted by the step pull VCTAT down by about
* 30 mV, so WARM falls 6 to 10 us after the step and the zone is applied one sample later than
* it would be at once. At -40 C WARM stays low in the search at all three corners, and there the
* zone change comes from leaving the search's mid bias, with no detector flip.
VLO4 LO4S 0 PWL(0 {vdd} 20.6u {vdd} 20.605u 0)
RLO4 LO4S TRIMLO4 1k
VTEST1 TEST1S 0 PWL(0 {vdd} 20.6u {vdd} 20.605u 0)
RTEST1 TEST1S TEST1 1k
VHIGH HIGHS 0 {vdd}
RHIGH HIGHS TRIMLO 1k
VTRIM TRIM 0 0

* INPUT
* Each level is stepped in 0.5 us into the previous hold. The samples read after the switch are
* 0.3 0.5 0.5 0.1 0.1 when the zone is applied in the hold that starts at 31.5 us, and the last
* four of them when it is applied one sample later.
VSRC VSRC 0 PWL(
+ 0u 0.3 22u 0.3 22.005u 0.5 32u 0.5 32.005u 0.3 42u 0.3 42.005u 0.5 62u 0.5 62.005u 0.1 )
RSRC VSRC VIN 10k

* MACRO AND DAC LOAD
XDUT VIN VOUT IREF SAMPLE CLK PD TRIMLO4 TRIMLO TRIMLO TRIMLO TRIMLO TRIM TRIM TRIM TRIM TRIM
+ TEST1 TRIM READY ZONE1 ZONE0 VDD VDDD 0 kayak_hold
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u
CZONE1 ZONE1 0 5f
CZONE0 ZONE0 0 5f
CTRIMLO4 TRIMLO4 0 5f                              ; trim and test pins, estimated
CTRIMLO TRIMLO 0 20f
CTEST1 TEST1 0 5f

.control
save vout ready sample pd vsrc test1 zone1 zone0 xdut.b_on xdut.c_on xdut.warm xdut.hot xdut.xzone.vctat
tran 10n 84.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata zone_live_waves.txt v(vout) v(ready) v(sample) v(pd) v(vsrc) v(test1) v(zone1) v(zone0)
+ v(xdut.b_on) v(xdut.c_on) v(xdut.warm) v(xdut.hot) v(xdut.xzone.vctat)
.endc
.end
