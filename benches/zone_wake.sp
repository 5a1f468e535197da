zone_wake: settling of VCTAT and VDET after PD falls, against a fresh operating point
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
* The controller holds PRECHARGE high from the reset release to its third clock edge and takes
* the first detector reading at its eighth, 7.14 us after PD falls.
VAID AIDS 0 PWL(0 0 5u 0 5.01u {vdd} 7.14u {vdd} 7.15u 0)
RAID AIDS AID 10k

* ZONE CORE AT MID CODE
VMID MIDS 0 {vdd}
RMID MIDS MID 10k
XZONE IZONE MID LOW LOW LOW LOW MID LOW LOW LOW LOW LOW LOW AID WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

* PROBES
* The nets are read through probes, because VDET has another name on the drawn core
* (xzone.xdet_vdet) and only netlist lines follow it there.
EVDET VDETP 0 XZONE.XDET.VDET 0 1
EVCTAT VCTATP 0 XZONE.VCTAT 0 1

.control
set num_threads=1
save v(vdd) v(vctatp) v(vdetp) v(warm) v(hot)
tran 20n 105u 0 50n
meas tran supply find v(vdd) at=105u
meas tran vctat_end find v(vctatp) at=105u
meas tran vdet_end find v(vdetp) at=105u
meas tran vctat_read find v(vctatp) at=12.14u
meas tran vdet_read find v(vdetp) at=12.14u
meas tran warm_read find v(warm) at=12.14u
meas tran hot_read find v(hot) at=12.14u
let warm_bit = warm_read gt supply/2
let hot_bit = hot_read gt supply/2
let zone_at_read = 2*hot_bit + warm_bit*(1 - hot_bit)
print zone_at_read
set supply = "$&supply"
set vctat_end = "$&vctat_end"
set vdet_end = "$&vdet_end"
set vctat_read = "$&vctat_read"
set vdet_read = "$&vdet_read"

* FRESH OPERATING POINT
* Same supply, temperature and inputs as at the end of the transient, solved from scratch. A
* transient can end in a false state of the npn13G2 (VCTAT at 0.620 or 0.652 V at tt/1.08 V/-40 C),
* which this comparison catches.
reset
alter @vpd[pwl] = [ 0 0 1u 0 ]
alter @von[pwl] = [ 0 $supply 1u $supply ]
alter @vaid[pwl] = [ 0 0 1u 0 ]
op
let vctat_op = v(vctatp)
let vdet_op = v(vdetp)
let vctat_op_diff_mv = abs($vctat_end - vctat_op)*1000
let vdet_op_diff_mv = abs($vdet_end - vdet_op)*1000
let vctat_read_error_mv = ($vctat_read - vctat_op)*1000
let vdet_read_error_mv = ($vdet_read - vdet_op)*1000
print vctat_op vdet_op vctat_op_diff_mv vdet_op_diff_mv vctat_read_error_mv vdet_read_error_mv
.endc
.end
