sampler: pedestal after a 30 us acquisition against a 2.5 us one

.param vin_level=0.5

* SUPPLY, REFERENCE AND MID-ZONE BIAS
VDD VDD 0 {vdd}
VPD PD 0 0
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))
VBON B_ON 0 {vdd}
VBDUMP B_DUMP 0 0
VCON C_ON 0 0
VCDUMP C_DUMP 0 0
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD 0 kh_bias
XMZ1 IZONE IZONE VDD VDD sg13_lv_pmos w=2.15u l=2u    ; zone core input unit as IZONE load

* TRACK
* A 2.5 us acquisition to start, then 30 us, then two of 2.5 us; holds are read 2.5 us in.
VTRACK TRACKS 0 PWL(0 {vdd} 2.5u {vdd} 2.505u 0 10u 0 10.005u {vdd} 40u {vdd} 40.005u 0
+ 50u 0 50.005u {vdd} 52.5u {vdd} 52.505u 0 60u 0 60.005u {vdd} 62.5u {vdd} 62.505u 0)
RTRACK TRACKS TRACK 2k
CWTRACK TRACK 0 5f                                    ; controller to the sampler, estimated

* INPUT, SAMPLER, BUFFER AND DAC LOAD
VSRC VSRC 0 {vin_level}
RSRC VSRC VIN 10k
XSAMPLER VIN VH TRACK PD VDD 0 kh_sampler
XOTA VH VOUT VOUT IOTA PD VDD 0 kh_ota
CWFB VOUT 0 15f                                       ; output and feedback wire, estimated
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u

.control
save v(vh)
let shift_worst = 0
foreach level 0.1 0.5
  alterparam vin_level = $level
  reset
  tran 10n 70u 0 20n
  meas tran held_long find v(vh) at=42.5u
  meas tran held_short find v(vh) at=65u
  meas tran held_late find v(vh) at=69.9u
  let pedestal_long = ($level - held_long)*1e3
  let pedestal_short = ($level - held_short)*1e3
  let droop = (held_short - held_late)*1e3
  let shift = pedestal_long - pedestal_short
  echo "vin $level V: pedestal $&pedestal_short mV after 2.5 us, $&pedestal_long mV after 30 us, droop $&droop mV in 4.9 us"
  if abs(shift) > shift_worst
    let shift_worst = abs(shift)
  end
  destroy all
end
echo "pedestal_shift_mv = $&shift_worst"
.endc
.end
