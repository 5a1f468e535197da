wake_sampling: whole macro woken with SAMPLE running at 100 kS/s and the input constant
.include ../circuits/kayak_hold.spice
.include ../build/kayak_ctrl_edge.spice
.include ../build/kayak_ctrl_cosim.spice
.include ../circuits/kayak_ctrl_rail.spice

.param phase=0

* CONTROLLER CORE
* Verilator model of the synchronous core, with the core's load on its rail, as in the macro
* testbench.
.model kayak_ctrl_cosim d_cosim simulation="$ROOT/build/kayak_ctrl_core_cosim.so"
CCORE XDUT.XCTRL.VDDC 0 0.9p
RCORE XDUT.XCTRL.VDDC 0 1.5meg

* SOLVER
.option chgtol=1e-14
.option rshunt=1e12

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLS
* PD is released at 5 us and READY rises 18 to 19.2 us later. With phase 0 SAMPLE rises at
* 7.25 us plus a multiple of 10 us, so READY comes in a hold; with phase 1 it rises 5 us
* earlier and READY comes in a track phase.
.param sample_start={phase > 0.5 ? 2.25u : 7.25u}
VPD PD 0 PWL(0 {vdd} 5u {vdd} 5.005u 0)
VCLKS CLKS 0 PULSE(0 {vdd} 0.137u 5n 5n 0.495u 1u)
VSAMPLES SAMPLES 0 PULSE(0 {vdd} {sample_start} 5n 5n 2.495u 10u)
RCLK CLKS CLK 2k                                   ; drive of a minimum kit inverter
RSAMPLE SAMPLES SAMPLE 2k
CWCLK CLK 0 5f                                     ; pin wires, estimated
CWSAMPLE SAMPLE 0 5f
VTRIM TRIM 0 0
VTEST TEST 0 0

* INPUT
VSRC VSRC 0 0.3
RSRC VSRC VIN 10k

* MACRO AND DAC LOAD
XDUT VIN VOUT IREF SAMPLE CLK PD TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TEST TEST READY ZONE1 ZONE0 VDD VDDD 0 kayak_hold
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u
CZONE1 ZONE1 0 5f
CZONE0 ZONE0 0 5f

.control
save vout ready sample pd zone1 zone0 xdut.b_on xdut.b_dump xdut.c_on xdut.c_dump
tran 10n 62.5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake_sampling_waves.txt v(vout) v(ready) v(sample) v(pd) v(zone1) v(zone0)
+ v(xdut.b_on) v(xdut.b_dump) v(xdut.c_on) v(xdut.c_dump)
.endc
.end
