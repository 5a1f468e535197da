kayak-hold buffer loop gain in each zone
.include ../circuits/kh_bias.spice
.include ../circuits/kh_ota.spice

.param zone_b=1 zone_c=0 vin_hold=0.3

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VPD PD 0 0
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* ZONE SELECT, IDLE LEGS FLOATING
VBON B_ON 0 {zone_b*vdd}
VBDUMP B_DUMP 0 0
VCON C_ON 0 {zone_c*vdd}
VCDUMP C_DUMP 0 0
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD 0 kh_bias
VIZONE IZONE 0 0.7

* HELD INPUT
VSRC VS 0 {vin_hold}
RSRC VS VH 10k
XCH VH 0 cap_cmim w=51.6u l=51.6u

* BUFFER WITH THE FEEDBACK WIRE BROKEN
XOTA VH VFB VOUT IOTA PD VDD 0 kh_ota
XLOAD VOUT 0 cap_cmim w=36.45u l=36.45u
VINJ VOUT VFB dc 0 ac 1
IINJ 0 VFB dc 0 ac 0

.control
set zones = ( cold mid hot )
set bsel = ( 1 1 0 )
set csel = ( 1 0 0 )
let k = 1
foreach zone $zones
  alterparam zone_b = $bsel[$&k]
  alterparam zone_c = $csel[$&k]
  reset
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 1g
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 1g
  set iplot = $curplot

* LOOP GAIN, VOLTAGE AND CURRENT INJECTION COMBINED
  let tv = -{$vplot}.v(vout)/{$vplot}.v(vfb)
  let ti = -{$iplot}.i(vinj)/({$iplot}.i(vinj)+1)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf
  meas ac a0 find loop_db at=1
  let pm_{$zone}_deg = 180+phase_ugf
  let ugf_{$zone}_mhz = ugf/1e6
  let a0_{$zone}_db = a0
  print pm_{$zone}_deg ugf_{$zone}_mhz a0_{$zone}_db
  let k = k+1
end
.endc
.end
