kayak-hold held-sample noise estimate
.include ../circuits/kh_bias.spice
.include ../circuits/kh_ota.spice

.param zone_b=1 zone_c=0 vin_hold=0.1

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VPD PD 0 0
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))
BTEMP NTEMP 0 V=temper+273.15

* ZONE SELECT, IDLE LEGS FLOATING
VBON B_ON 0 {zone_b*vdd}
VBDUMP B_DUMP 0 0
VCON C_ON 0 {zone_c*vdd}
VCDUMP C_DUMP 0 0
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD 0 kh_bias
VIZONE IZONE 0 0.7

* HELD INPUT
* The source resistor is noiseless: the switch's kT/Ch is added below, not integrated twice.
VSRC VS 0 {vin_hold} ac 1
RSRC VS VH 10k noisy=0
XCH VH 0 cap_cmim w=51.6u l=51.6u

* BUFFER AND DAC LOAD
XOTA VH VOUT VOUT IOTA PD VDD 0 kh_ota
XLOAD VOUT 0 cap_cmim w=36.45u l=36.45u

* HOLD CAPACITOR PROBE
VCHK NCHK 0 dc 0 ac 1
XCHK NCHK 0 cap_cmim w=51.6u l=51.6u

.control
set zones = ( cold cold mid mid hot hot )
set zone_index = ( 0 0 1 1 2 2 )
set bsel = ( 1 1 1 1 0 0 )
set csel = ( 1 1 0 0 0 0 )
set levels = ( 0.1 0.5 0.1 0.5 0.1 0.5 )
set tags = ( low high low high low high )

* KT/CH AT THE RUN TEMPERATURE
op
set opplot = $curplot
ac lin 1 1k 1k
set acplot = $curplot

* Loop state sits in the const plot, which every noise plot can see.
setplot const
let ktc_uv = 1e6*sqrt(1.380649e-23*{$opplot}.v(ntemp)/(abs({$acplot}.i(vchk))/(2*pi*1k)))
let tc = {$opplot}.v(ntemp)-273.15
print ktc_uv tc
let k = 1
let worst = 0
let worst_all = 0
let used = 0

* ZONES IN USE
* A criterion misplaced by 10 C still keeps cold below 20 C, mid within 0 to 65 C and hot above
* 45 C, so only those zones can bias the buffer at this temperature and noise_uv is taken over them.
while k le 6
  set zone = $zones[$&k]
  set tag = $tags[$&k]
  set level = $levels[$&k]
  let index = $zone_index[$&k]
  let in_use = (index eq 0)*(tc lt 20)+(index eq 1)*(tc ge 0)*(tc le 65)+(index eq 2)*(tc gt 45)
  alterparam zone_b = $bsel[$&k]
  alterparam zone_c = $csel[$&k]
  alterparam vin_hold = $level
  reset
  * A failed noise run leaves ota_uv at this value, so the figure fails instead of reusing the last case.
  let ota_uv = 1e9
  noise v(vout) vsrc dec 20 1 1g 1
  set nplot = $curplot
  setplot const
  let ota_uv = 1e6*{$nplot}.onoise_total
  let held_uv = sqrt(ota_uv^2+ktc_uv^2)
  let noise_{$zone}_{$tag}_uv = held_uv
  print noise_{$zone}_{$tag}_uv ota_uv in_use
  if held_uv gt worst_all
    let worst_all = held_uv
  end
  if in_use gt 0
    let used = used+1
    if held_uv gt worst
      let worst = held_uv
      set worst_plot = $nplot
      set worst_case = "{$zone} zone at VIN = $level V"
    end
  end
  let k = k+1
end

if used gt 0
* PER-DEVICE CONTRIBUTIONS OF THE WORST CASE IN USE
  echo "noise contributions: $worst_case"
  setplot $worst_plot
  print all
  setplot const

* Estimate from .noise plus kT/Ch, not a sampled-noise simulation
  echo "noise_uv is an estimate: .noise at VOUT plus kT/Ch, root-sum-square"
  let noise_uv = worst
  let noise_all_zones_uv = worst_all
  print noise_uv noise_all_zones_uv
else
  echo "no zone in use at this temperature: noise_uv not computed"
end
.endc
.end
