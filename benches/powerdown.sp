kayak_hold power-down testbench
.include ../circuits/kayak_hold.spice
.include ../build/kayak_ctrl.spice
.include ../circuits/kayak_ctrl_rail.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLS
* PD is asserted from t = 0 so that no latch starts from a transient operating point;
* CLK and SAMPLE keep running as the SAR drives them.
VPD PD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 0.137u 5n 5n 0.495u 1u)
VSAMPLE SAMPLE 0 PULSE(0 {vdd} 2.5u 5n 5n 2.495u 10u)
VTRIM TRIM 0 0
VTEST TEST 0 0
VSRC VSRC 0 0.3
RSRC VSRC VIN 10k

* SOLVER
* The operating point goes straight to gmin stepping. At ss/1.08 V/85 C a plain Newton start
* leaves the CTAT npn13G2 at zero bias in a state from which gmin and source stepping both fail.
.option noopiter

* MACRO AND DAC LOAD
XDUT VIN VOUT IREF SAMPLE CLK PD TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TEST TEST READY ZONE1 ZONE0 VDD VDDD 0 kayak_hold
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u
CZONE1 ZONE1 0 5f
CZONE0 ZONE0 0 5f
CREADY READY 0 5f

.control
save vdd#branch vddd#branch
tran 10n 15u 0 20n

* running clocks, averaged over one SAMPLE period of ten CLK periods after 5 us
meas tran analog_a avg i(vdd) from=5u to=15u
meas tran digital_a avg i(vddd) from=5u to=15u
let supply_ua = -(analog_a + digital_a) * 1e6
let analog_ua = -analog_a * 1e6
let controller_ua = -digital_a * 1e6
print supply_ua analog_ua controller_ua
.endc
.end
