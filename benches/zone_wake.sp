zone_wake: settling of VCTAT and VDET after PD falls, cold zone
.include ../circuits/kh_bias.spice
.include ../circuits/kh_zone.spice
.include ../circuits/kh_ctat.spice
.include ../circuits/kh_detector.spice
.option method=gear reltol=1e-4 itl4=100 chgtol=1e-16 rshunt=1e12

* SUPPLIES AND REFERENCE
VSUP VDD 0 {vdd}
VSUPB VDDB 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLLER OUTPUTS, 10 NS EDGES THROUGH 10 KOHM
* PD falls at 5 us and the controller enables legs B and C for the cold zone.
VPD PDS 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)
RPD PDS PD 10k
VON ONS 0 PWL(0 0 5u 0 5.01u {vdd})
RON ONS ON 10k
VLOW LOWS 0 0
RLOW LOWS LOW 10k
VIOTA IOTA 0 0.7
XBIAS IREF IOTA IZONE ON LOW ON LOW PD VDDB 0 kh_bias

* WAKE AID
* The controller holds PRECHARGE high from the reset release to its third clock edge.
.param aid=1
VAID AIDS 0 PWL(0 0 5u 0 5.01u {aid*vdd} 7.14u {aid*vdd} 7.15u 0)
RAID AIDS AID 10k

* ZONE CORE AT MID CODE
VMID MIDS 0 {vdd}
RMID MIDS MID 10k
XZONE IZONE MID LOW LOW LOW LOW MID LOW LOW LOW LOW LOW LOW AID WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

.control
set num_threads=1
save v(xzone.vctat) v(xzone.xdet.vdet) v(warm) v(hot)
tran 20n 405u 0 50n
let vctat = v(xzone.vctat)
let vdet = v(xzone.xdet.vdet)
meas tran vctat_final find vctat at=405u
meas tran vdet_final find vdet at=405u
let vctat_error = abs(vctat - vctat_final)
let vdet_error = abs(vdet - vdet_final)

* last time each is 1 mV away
meas tran vctat_last when vctat_error=1m cross=last
meas tran vdet_last when vdet_error=1m cross=last
let vctat_settle_us = (vctat_last - 5u)*1e6
let vdet_settle_us = (vdet_last - 5u)*1e6

* sign of the error 8 and 20 us after PD falls: VCTAT low or VDET high reads warm
meas tran vctat_13u find vctat at=13u
meas tran vdet_13u find vdet at=13u
let vctat_8us_error_mv = (vctat_13u - vctat_final)*1000
let vdet_8us_error_mv = (vdet_13u - vdet_final)*1000
meas tran vctat_25u find vctat at=25u
meas tran vdet_25u find vdet at=25u
let vctat_20us_error_mv = (vctat_25u - vctat_final)*1000
let vdet_20us_error_mv = (vdet_25u - vdet_final)*1000
meas tran warm_max max v(warm) from=5u to=405u
meas tran hot_max max v(hot) from=5u to=405u
print vctat_final vdet_final vctat_settle_us vdet_settle_us vctat_8us_error_mv vdet_8us_error_mv vctat_20us_error_mv vdet_20us_error_mv warm_max hot_max
.endc
.end
