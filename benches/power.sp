kayak_hold power testbench
.include ../build/kayak_ctrl.spice
.include ../circuits/kayak_ctrl_rail.spice

* SUPPLIES AND REFERENCE
* Every block of kayak_hold gets a source of its own at the VDD level, so that its current
* is read apart; the blocks are connected as in circuits/kayak_hold.spice.
VSAMPLER VDD_SAMPLER 0 {vdd}
VOTA VDD_OTA 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}
VZONE VDD_ZONE 0 {vdd}
VDDD VDDD 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLS
* PD is released at 2 us with SAMPLE high and VIN at 0.1 V; the wake window ends at the
* SAMPLE fall at 22 us. The controller parks the unused bias legs during the wake-up and
* moves a leg after READY only from 3 to 4 us into a hold, so the window is the sampling
* period from 26 us, with the 0.5 V level stepped in during the first hold and so the
* buffer charging the DAC by the whole range.
VPD PD 0 PWL(0 {vdd} 2u {vdd} 2.005u 0)
VCLK CLK 0 PULSE(0 {vdd} 0.137u 5n 5n 0.495u 1u)
VSAMPLE SAMPLE 0 PWL(
+ 0u 0 1.5u 0 1.505u {vdd} 22u {vdd} 22.005u 0 29.5u 0 29.505u {vdd} 32u {vdd}
+ 32.005u 0 )
VTRIM TRIM 0 0
VTEST TEST 0 0

* INPUT
VSRC VSRC 0 PWL(0u 0.1 22.5u 0.1 22.505u 0.5)
RSRC VSRC VIN 10k

* MACRO, ONE SUPPLY A BLOCK
XCTRL CLK PD SAMPLE WARM HOT TEST TEST TRACK B_ON B_DUMP C_ON C_DUMP TEST_LO TEST_HI
+ PRECHARGE READY ZONE1 ZONE0 VDDD 0 kayak_ctrl
XSAMPLER VIN VH TRACK PD VDD_SAMPLER 0 kh_sampler
XOTA VH VOUT VOUT IOTA PD VDD_OTA 0 kh_ota
CWFB VOUT 0 15f
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD_BIAS 0 kh_bias
XZONE IZONE TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TEST_LO TEST_HI PRECHARGE WARM HOT PD VDD_ZONE 0 kh_zone
CWIOTA IOTA 0 10f
CWIZONE IZONE 0 10f
CWWARM WARM 0 5f
CWHOT HOT 0 5f
CWPRECHARGE PRECHARGE 0 5f
CWTRACK TRACK 0 5f

* DAC LOAD
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u
CZONE1 ZONE1 0 5f
CZONE0 ZONE0 0 5f

.control
save vout ready zone1 zone0 b_on c_on vddd xctrl.vddc xctrl.reset_n vsampler#branch vota#branch
+ vbias#branch vzone#branch vddd#branch
tran 10n 36.2u 0 20n

* wake-up through the switched rail
meas tran supply_v find v(vddd) at=1u
let rail_level = 0.9 * supply_v
let half_level = 0.5 * supply_v
meas tran rail_at when v(xctrl.vddc)=$&rail_level rise=1
meas tran reset_at when v(xctrl.reset_n)=$&half_level rise=1
meas tran ready_at when v(ready)=$&half_level rise=1
meas tran zone1_v find v(zone1) at=21.9u
meas tran zone0_v find v(zone0) at=21.9u
let rail_90_us = (rail_at - 2.0025e-6) * 1e6
let reset_release_us = (reset_at - 2.0025e-6) * 1e6
let ready_us = (ready_at - 2.0025e-6) * 1e6
let zone_at_ready = 2 * (zone1_v gt half_level) + (zone0_v gt half_level)
print rail_90_us reset_release_us ready_us zone_at_ready

* legs over the window: 0 cold (B and C on), 1 mid (B on), 2 hot
let legs_zone = 2 - (v(b_on) gt half_level) - (v(c_on) gt half_level)
meas tran legs_zone_min min legs_zone from=26u to=36u
meas tran legs_zone_max max legs_zone from=26u to=36u
print legs_zone_min legs_zone_max

* one sampling period
meas tran sampler_a avg i(vsampler) from=26u to=36u
meas tran ota_a avg i(vota) from=26u to=36u
meas tran bias_a avg i(vbias) from=26u to=36u
meas tran zone_a avg i(vzone) from=26u to=36u
meas tran controller_a avg i(vddd) from=26u to=36u
let sampler_ua = -sampler_a * 1e6
let ota_ua = -ota_a * 1e6
let bias_ua = -bias_a * 1e6
let zone_ua = -zone_a * 1e6
let analog_uw = (sampler_ua + ota_ua + bias_ua + zone_ua) * supply_v
let controller_uw = -controller_a * 1e6 * supply_v
let power_uw = analog_uw + controller_uw
print power_uw analog_uw controller_uw sampler_ua ota_ua bias_ua zone_ua
.endc
.end
