zone_powerdown: zone core and bias in power-down, operating point and supply current

* SUPPLIES AND REFERENCE
VSUP VDD 0 {vdd}
VSUPB VDDB 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* POWER-DOWN, CONTROLLER OUTPUTS LOW
VPD PDS 0 {vdd}
RPD PDS PD 10k
VLOW LOWS 0 0
RLOW LOWS LOW 10k
VIOTA IOTA 0 0.7
XBIAS IREF IOTA IZONE LOW LOW LOW LOW PD VDDB 0 kh_bias
XZONE IZONE LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

.control
op
let zone_op_current_na = -i(vsup)*1e9
print zone_op_current_na
tran 10n 3u
meas tran izone avg i(vsup) from=1u to=3u
let zone_pd_current_na = -izone*1e9
print zone_pd_current_na
.endc
.end
