criteria: one-point trim search at 27 C, then trip points over temperature and supply

* SUPPLIES AND REFERENCE
* Every analysis below starts from a reset netlist, because a start from the last solution fails to converge.
.param dsup=0 poslo=15 poshi=15 tlo=0 thi=0
VSUP VS 0 {vdd}
VSTEP VDD VS {dsup}
VSUPB VSB 0 {vdd}
VSTEPB VDDB VSB {dsup}
EHALF HALF 0 VDD 0 0.5
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* BIAS, MID ZONE
VBON BONS 0 {vdd}
RBON BONS B_ON 10k
VBDUMP BDUMPS 0 0
RBDUMP BDUMPS B_DUMP 10k
VCON CONS 0 0
RCON CONS C_ON 10k
VCDUMP CDUMPS 0 {vdd}
RCDUMP CDUMPS C_DUMP 10k
VIOTA IOTA 0 0.7
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDDB 0 kh_bias

* TRIM CODES
* POSLO and POSHI run 0 to 30 for codes -15 to +15, the order in which the criterion moves from cold to warm.
VPOSLO POSLO 0 {poslo}
VPOSHI POSHI 0 {poshi}
BL4 L4S 0 V=v(vdd)*(v(poslo) < 14.5 ? 1 : 0)
BL3 L3S 0 V=v(vdd)*(floor(abs(floor(v(poslo)+0.5)-15)/8) - 2*floor(abs(floor(v(poslo)+0.5)-15)/16))
BL2 L2S 0 V=v(vdd)*(floor(abs(floor(v(poslo)+0.5)-15)/4) - 2*floor(abs(floor(v(poslo)+0.5)-15)/8))
BL1 L1S 0 V=v(vdd)*(floor(abs(floor(v(poslo)+0.5)-15)/2) - 2*floor(abs(floor(v(poslo)+0.5)-15)/4))
BL0 L0S 0 V=v(vdd)*(floor(abs(floor(v(poslo)+0.5)-15)) - 2*floor(abs(floor(v(poslo)+0.5)-15)/2))
BH4 H4S 0 V=v(vdd)*(v(poshi) < 14.5 ? 1 : 0)
BH3 H3S 0 V=v(vdd)*(floor(abs(floor(v(poshi)+0.5)-15)/8) - 2*floor(abs(floor(v(poshi)+0.5)-15)/16))
BH2 H2S 0 V=v(vdd)*(floor(abs(floor(v(poshi)+0.5)-15)/4) - 2*floor(abs(floor(v(poshi)+0.5)-15)/8))
BH1 H1S 0 V=v(vdd)*(floor(abs(floor(v(poshi)+0.5)-15)/2) - 2*floor(abs(floor(v(poshi)+0.5)-15)/4))
BH0 H0S 0 V=v(vdd)*(floor(abs(floor(v(poshi)+0.5)-15)) - 2*floor(abs(floor(v(poshi)+0.5)-15)/2))
RL4 L4S L4 10k
RL3 L3S L3 10k
RL2 L2S L2 10k
RL1 L1S L1 10k
RL0 L0S L0 10k
RH4 H4S H4 10k
RH3 H3S H3 10k
RH2 H2S H2 10k
RH1 H1S H1 10k
RH0 H0S H0 10k

* TEST AND POWER-DOWN
VTL TLS 0 {tlo}
RTL TLS TL 10k
VTH THS 0 {thi}
RTH THS TH 10k
VPD PDS 0 0
RPD PDS PD 10k

* ZONE CORE, CONTROLLER INPUTS AS LOAD
XZONE IZONE L4 L3 L2 L1 L0 H4 H3 H2 H1 H0 TL TH WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

.control
save v(warm) v(hot) v(half) v(vdd) v(xzone.vctat) v(xzone.xdet.vdet) i(vsup) @n.xzone.xdet.xnsh.nsg13_lv_nmos[ids]
set ok = 1

* NOMINAL SUPPLY
op
let vnom = v(vdd)
set vnom = "$&vnom"

* HYSTERESIS BRANCHES
* Every sweep runs from hot to cold in 0.5 C steps, reaching 2 C past the cold end of the range.
* Its operating point is solved at the hot end, where it converges at every corner, and each colder
* point starts from the one before: an operating point solved from nothing at -42 C fails in the
* CTAT npn13G2 at the slow corner. On a static branch the direction of a sweep does not matter, and
* the trip is the first fall of the output on the way down.
* A dc sweep cannot follow the snap at a trip, so each direction is run on its static branch: the
* hysteresis legs are scaled to nothing for the rising trip (output low, legs off) and moved onto two
* base units for the falling trip and the searches (output high, legs on).

* LOW CRITERION SEARCH
* TEST_LO shows the detector 27 C as 10 C. WARM starts high at the coldest code and the first code that drops it is kept.
alterparam tlo = $vnom
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xlop2.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip2.nsg13_lv_pmos[mult] = 2
dc vposlo 0 30 1
let w = v(warm)
let h = v(half)
let vc = v(xzone.vctat)
let found = -1
let k = 0
while k < 31
  if w[k] < h[k]
    if found < 0
      let found = k
    end
  end
  let k = k + 1
end
if w[0] < h[0]
  let found = -1
end
if found < 1
  echo "low criterion search: no flip, trim range exhausted"
  set ok = 0
  let found = 15
end
if found > 29
  echo "low criterion search: flip at the end code"
  set ok = 0
end
let vtest = vc[found]
set poslo = "$&found"
set vtestlo = "$&vtest"
alterparam tlo = 0

* HIGH CRITERION SEARCH
alterparam thi = $vnom
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xlop2.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip2.nsg13_lv_pmos[mult] = 2
dc vposhi 0 30 1
let w = v(hot)
let h = v(half)
let vc = v(xzone.vctat)
let found = -1
let k = 0
while k < 31
  if w[k] < h[k]
    if found < 0
      let found = k
    end
  end
  let k = k + 1
end
if w[0] < h[0]
  let found = -1
end
if found < 1
  echo "high criterion search: no flip, trim range exhausted"
  set ok = 0
  let found = 15
end
if found > 29
  echo "high criterion search: flip at the end code"
  set ok = 0
end
let vtest = vc[found]
set poshi = "$&found"
set vtesthi = "$&vtest"
alterparam thi = 0

* UNTRIMMED TRIP POINTS
alterparam poslo = 15
alterparam poshi = 15
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
dc temp 110 -42 -0.5
let lr = 1e9
let hr = 1e9
meas dc lr when v(warm)=v(half) fall=1
meas dc hr when v(hot)=v(half) fall=1
set ulr = "$&lr"
set uhr = "$&hr"
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xlop2.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip1.nsg13_lv_pmos[mult] = 2
alter @n.xzone.xdet.xhip2.nsg13_lv_pmos[mult] = 2
dc temp 110 -42 -0.5
let lf = 1e9
let hf = 1e9
meas dc lf when v(warm)=v(half) fall=1
meas dc hf when v(hot)=v(half) fall=1
set ulf = "$&lf"
set uhf = "$&hf"

* TRIMMED TRIP POINTS AT EACH SUPPLY
alterparam poslo = $poslo
alterparam poshi = $poshi
foreach tag 1 2 3
  set supply = $vnom
  if $tag = 2
    set supply = 1.08
  end
  if $tag = 3
    set supply = 1.32
  end
  let step = $supply - $vnom
  alterparam dsup = $&step
  reset
  save v(warm) v(hot) v(half) v(vdd) v(xzone.vctat) v(xzone.xdet.vdet) @n.xzone.xdet.xnsh.nsg13_lv_nmos[ids]
  alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
  dc temp 110 -42 -0.5
  let lr = 1e9
  let hr = 1e9
  meas dc lr when v(warm)=v(half) fall=1
  meas dc hr when v(hot)=v(half) fall=1
  set lr$tag = "$&lr"
  set hr$tag = "$&hr"
  if $tag = 1
    let vd10 = 0
    let vd55 = 0
    let vdcold = 0
    let vdhot = 0
    let ish = -1
    meas dc vd10 find v(xzone.xdet.vdet) at=10
    meas dc vd55 find v(xzone.xdet.vdet) at=55
    meas dc vdcold find v(xzone.xdet.vdet) at=-40
    meas dc vdhot find v(xzone.xdet.vdet) at=85
    meas dc ish min @n.xzone.xdet.xnsh.nsg13_lv_nmos[ids] from=-40 to=85
    let lcv1 = 0
    let lcv2 = 0
    let hcv1 = 0
    let hcv2 = 0
    let vcl = 0
    meas dc lcv1 find v(xzone.vctat) at=5
    meas dc lcv2 find v(xzone.vctat) at=15
    meas dc hcv1 find v(xzone.vctat) at=50
    meas dc hcv2 find v(xzone.vctat) at=60
    meas dc vcl find v(xzone.vctat) at=10
    let sl = (lcv2 - lcv1)/10
    let sh = (hcv2 - hcv1)/10
    set vd10 = "$&vd10"
    set vd55 = "$&vd55"
    set vdcold = "$&vdcold"
    set vdhot = "$&vdhot"
    set ish = "$&ish"
    set ctslo = "$&sl"
    set ctshi = "$&sh"
    set vcl = "$&vcl"
  end
  reset
  alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
  alter @n.xzone.xdet.xlop1.nsg13_lv_pmos[mult] = 2
  alter @n.xzone.xdet.xlop2.nsg13_lv_pmos[mult] = 2
  alter @n.xzone.xdet.xhip1.nsg13_lv_pmos[mult] = 2
  alter @n.xzone.xdet.xhip2.nsg13_lv_pmos[mult] = 2
  dc temp 110 -42 -0.5
  let lf = 1e9
  let hf = 1e9
  meas dc lf when v(warm)=v(half) fall=1
  meas dc hf when v(hot)=v(half) fall=1
  set lf$tag = "$&lf"
  set hf$tag = "$&hf"
  if $tag = 1
    let vclf = 0
    let vchf = 0
    meas dc vclf find v(xzone.vctat) at=$&lf
    meas dc vchf find v(xzone.vctat) at=$&hf
    set vclf = "$&vclf"
    set vchf = "$&vchf"
  end
end
alterparam dsup = 0

* STEP AROUND THE FOUND CODES
* These sweeps stop at -40 C, since their only use is the rising trip near each criterion.
let p = $poslo - 1
let q = $poshi - 1
alterparam poslo = $&p
alterparam poshi = $&q
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
dc temp 100 -40 -0.5
let lr = 1e9
let hr = 1e9
meas dc lr when v(warm)=v(half) fall=1
meas dc hr when v(hot)=v(half) fall=1
set lrdn = "$&lr"
set hrdn = "$&hr"
let p = $poslo + 1
let q = $poshi + 1
alterparam poslo = $&p
alterparam poshi = $&q
reset
alter @n.xzone.xdet.xlop27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xlop28.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip27.nsg13_lv_pmos[mult] = 1e-9
alter @n.xzone.xdet.xhip28.nsg13_lv_pmos[mult] = 1e-9
dc temp 100 -40 -0.5
let lr = 1e9
let hr = 1e9
meas dc lr when v(warm)=v(half) fall=1
meas dc hr when v(hot)=v(half) fall=1
set lrup = "$&lr"
set hrup = "$&hr"

* CORE CURRENT AT THE RUN TEMPERATURE
alterparam poslo = $poslo
alterparam poshi = $poshi
reset
op
let icore = -i(vsup)*1e6
set icore = "$&icore"

* FIGURES
* Larger of two is (a+b+|a-b|)/2.
let low_code = $poslo - 15
let high_code = $poshi - 15
let low_rise_c = $lr1
let low_fall_c = $lf1
let high_rise_c = $hr1
let high_fall_c = $hf1
let a = abs($ulr - 10)
let b = abs($ulf - 10)
let low_untrimmed_c = (a + b + abs(a - b))/2
let a = abs($uhr - 55)
let b = abs($uhf - 55)
let high_untrimmed_c = (a + b + abs(a - b))/2
let low_hysteresis_c = $lr1 - $lf1
let high_hysteresis_c = $hr1 - $hf1
let low_step_c = ($lrup - $lrdn)/2
let high_step_c = ($hrup - $hrdn)/2
let spread = vector(4)
let spread[0] = ($lr1 + $lr2 + abs($lr1 - $lr2))/2
let spread[0] = (spread[0] + $lr3 + abs(spread[0] - $lr3))/2
let spread[1] = ($lr1 + $lr2 - abs($lr1 - $lr2))/2
let spread[1] = (spread[1] + $lr3 - abs(spread[1] - $lr3))/2
let spread[2] = ($lf1 + $lf2 + abs($lf1 - $lf2))/2
let spread[2] = (spread[2] + $lf3 + abs(spread[2] - $lf3))/2
let spread[3] = ($lf1 + $lf2 - abs($lf1 - $lf2))/2
let spread[3] = (spread[3] + $lf3 - abs(spread[3] - $lf3))/2
let a = spread[0] - spread[1]
let b = spread[2] - spread[3]
let low_drift_c = (a + b + abs(a - b))/2
let spread[0] = ($hr1 + $hr2 + abs($hr1 - $hr2))/2
let spread[0] = (spread[0] + $hr3 + abs(spread[0] - $hr3))/2
let spread[1] = ($hr1 + $hr2 - abs($hr1 - $hr2))/2
let spread[1] = (spread[1] + $hr3 - abs(spread[1] - $hr3))/2
let spread[2] = ($hf1 + $hf2 + abs($hf1 - $hf2))/2
let spread[2] = (spread[2] + $hf3 + abs(spread[2] - $hf3))/2
let spread[3] = ($hf1 + $hf2 - abs($hf1 - $hf2))/2
let spread[3] = (spread[3] + $hf3 - abs(spread[3] - $hf3))/2
let a = spread[0] - spread[1]
let b = spread[2] - spread[3]
let high_drift_c = (a + b + abs(a - b))/2
let vdet_slope_mv_k = ($vd55 - $vd10)/45*1000
let vdet_span_mv = ($vdhot - $vdcold)*1000
let low_ctat_slope_mv_k = $ctslo*1000
let high_ctat_slope_mv_k = $ctshi*1000
let low_cv_slope_mv_k = ($vclf - $vtestlo)/($lf1 - 27)*1000
let high_cv_slope_mv_k = ($vchf - $vtesthi)/($hf1 - 27)*1000
let low_net_slope_mv_k = low_ctat_slope_mv_k - low_cv_slope_mv_k
let high_net_slope_mv_k = high_ctat_slope_mv_k - high_cv_slope_mv_k
let vctat_10c_v = $vcl
let vdet_10c_v = $vd10
let zone_current_ua = $icore
let shunt_min_na = $ish*1e9
print low_code high_code low_untrimmed_c high_untrimmed_c
print low_rise_c low_fall_c high_rise_c high_fall_c
print low_hysteresis_c high_hysteresis_c low_step_c high_step_c
print vdet_slope_mv_k vdet_span_mv low_ctat_slope_mv_k high_ctat_slope_mv_k
print low_cv_slope_mv_k high_cv_slope_mv_k low_net_slope_mv_k high_net_slope_mv_k
print vctat_10c_v vdet_10c_v zone_current_ua shunt_min_na

* The error rows get a figure only when both searches flipped inside the code range.
if $ok = 1
  let a = abs($lr1 - 10)
  let b = abs($lf1 - 10)
  let low_error_c = (a + b + abs(a - b))/2
  let a = abs($hr1 - 55)
  let b = abs($hf1 - 55)
  let high_error_c = (a + b + abs(a - b))/2
  print low_error_c high_error_c low_drift_c high_drift_c
end
.endc
.end
