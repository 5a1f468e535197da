kayak_hold macro testbench
.include ../circuits/kayak_hold.spice
.include ../build/kayak_ctrl_edge.spice
.include ../build/kayak_ctrl_cosim.spice
.include ../circuits/kayak_ctrl_rail.spice

* CONTROLLER CORE
* The synchronous core runs as its Verilator model behind bridges; the edge cells, the
* header, the switched rail and the reset-release cell stay transistors.
.model kayak_ctrl_cosim d_cosim simulation="$ROOT/build/kayak_ctrl_core_cosim.so"

* CONTROLLER CORE LOAD
* The Verilator model draws nothing from the switched rail VDDC, so the rail carries the
* transistor core's load instead: 0.9 pF, the charge it took from a 100 ns rail ramp, and
* 1.5 MOhm for its mean current of 0.8 uA at 1 MHz (core of build/kayak_ctrl.spice alone at
* typical). The rail then returns as it does under the real core.
CCORE XDUT.XCTRL.VDDC 0 0.9p
RCORE XDUT.XCTRL.VDDC 0 1.5meg

* SOLVER
* The charge tolerance returns to ngspice's default here. With the controller's core as a
* Verilator model the clock edges of its edge cells no longer stop the run, and 1e-16
* doubled the timepoints at each edge (doc/failures.rst).
.option chgtol=1e-14

* START
* At ss/-40 C the nodes between two off transistors (stacks in the edge cells, the hold
* node in power-down) see only junction leakage far below the solver's resolution, and the
* operating point with PD high is singular. A 1 TOhm shunt on every node (1 pA at 1 V)
* keeps it solvable; it moves the held value by under 1 uV over a hold (doc/failures.rst).
.option rshunt=1e12

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLS
* PD is released at 5 us with SAMPLE already high and VIN at 0.5 V; the wake window
* ends at the SAMPLE fall at 35 us, then nine samples follow at 100 kS/s.
VPD PD 0 PWL(0 {vdd} 5u {vdd} 5.005u 0)
VCLK CLK 0 PULSE(0 {vdd} 0.137u 5n 5n 0.495u 1u)
VSAMPLE SAMPLE 0 PWL(
+ 0u 0 4.5u 0 4.505u {vdd} 35u {vdd} 35.005u 0 42.5u 0
+ 42.505u {vdd} 45u {vdd} 45.005u 0 52.5u 0 52.505u {vdd} 55u {vdd}
+ 55.005u 0 62.5u 0 62.505u {vdd} 65u {vdd} 65.005u 0 72.5u 0
+ 72.505u {vdd} 75u {vdd} 75.005u 0 82.5u 0 82.505u {vdd} 85u {vdd}
+ 85.005u 0 92.5u 0 92.505u {vdd} 95u {vdd} 95.005u 0 102.5u 0
+ 102.505u {vdd} 105u {vdd} 105.005u 0 112.5u 0 112.505u {vdd} 115u {vdd}
+ 115.005u 0 )
VTRIM TRIM 0 0
VTEST TEST 0 0

* INPUT
* Levels 0.5 0.5 0.1 0.1 0.3 0.5 0.3 0.1 0.5, each stepped in 0.5 us into the
* previous hold; the endpoints are read only after repeated samples.
VSRC VSRC 0 PWL(
+ 0u 0.5 45.5u 0.5 45.505u 0.1 65.5u 0.1 65.505u 0.3 75.5u 0.3
+ 75.505u 0.5 85.5u 0.5 85.505u 0.3 95.5u 0.3 95.505u 0.1 105.5u 0.1
+ 105.505u 0.5 )
RSRC VSRC VIN 10k

* MACRO AND DAC LOAD
XDUT VIN VOUT IREF SAMPLE CLK PD TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TEST TEST READY ZONE1 ZONE0 VDD VDDD 0 kayak_hold
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u
CZONE1 ZONE1 0 5f
CZONE0 ZONE0 0 5f

* PROBES
* VDET has another name on the drawn core (xzone.xdet_vdet), and signoff follows neither name
* below kayak_hold, so the probe adds both: the one that is absent is a node of the probe's input
* alone, held at 0 V by the node shunt.
EVDET VDETP 0 POLY(2) XDUT.XZONE.XDET.VDET 0 XDUT.XZONE.XDET_VDET 0 0 1 1
EVCTAT VCTATP 0 XDUT.XZONE.VCTAT 0 1

.control
save vout ready sample pd vsrc vdd#branch vddd#branch zone1 zone0 xdut.xctrl.vddc xdut.xctrl.reset_n
+ xdut.xctrl.clock vctatp vdetp
tran 10n 125.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata macro_waves.txt v(vout) v(ready) v(sample) v(pd) v(vsrc) i(vdd) i(vddd) v(zone1) v(zone0)
+ v(xdut.xctrl.vddc) v(xdut.xctrl.reset_n) v(xdut.xctrl.clock) v(vctatp) v(vdetp)
.endc
.end
