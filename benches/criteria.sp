criteria: one-point trim search at 27 C, then trip points over temperature and supply
.include ../circuits/kh_bias.spice

* SUPPLIES AND REFERENCE
* Every analysis below starts from a reset netlist, since one started from the last solution can stall.
.param dsup=0 tlo=0 thi=0 bl4=0 bl3=0 bl2=0 bl1=0 bl0=0 bh4=0 bh3=0 bh2=0 bh1=0 bh0=0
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
* Codes are set bit by bit from the control section. Positions 0 to 30 stand for codes -15 to +15,
* the order in which the criterion moves from cold to warm.
VL4 L4S 0 {vdd*bl4}
VL3 L3S 0 {vdd*bl3}
VL2 L2S 0 {vdd*bl2}
VL1 L1S 0 {vdd*bl1}
VL0 L0S 0 {vdd*bl0}
VH4 H4S 0 {vdd*bh4}
VH3 H3S 0 {vdd*bh3}
VH2 H2S 0 {vdd*bh2}
VH1 H1S 0 {vdd*bh1}
VH0 H0S 0 {vdd*bh0}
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
XZONE IZONE L4 L3 L2 L1 L0 H4 H3 H2 H1 H0 TL TH PD WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

* SOLVER
* A first guess near the working point lets Newton converge without gmin stepping.
.nodeset v(xzone.vctat)=0.55 v(xzone.xdet.vdet)=0.85 v(xzone.xdet.rx)=0.52

.control
save v(warm) v(hot) v(half) v(vdd) v(xzone.vctat) v(xzone.xdet.vdet) i(vsup)
set ok = 1

* NOMINAL SUPPLY
op
let vnom = v(vdd)
set vnom = "$&vnom"

* HYSTERESIS BRANCHES
* A dc sweep cannot follow the snap at a trip, so each trip is read on its static branch, with the
* hysteresis switch scaled to nothing. The warm branch keeps the hysteresis segments in the chain and
* gives the falling trip and the searches; the cold branch turns those segments into 10/1 um devices
* (a short, without the gate leakage a larger multiplier would add to VCTAT) and gives the rising trip.
* Temperature sweeps run from hot to cold, each point starting from the one before, in 0.25 C steps
* where a trip sets a row. A sweep started near a trip can fail its first operating point.
* The searches bisect the code range, since the detector output is monotonic in the code; the
* first code that drops the output is kept, as the stepwise search on the chip would find it.

* LOW CRITERION SEARCH
alterparam tlo = $vnom
let c = 0
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
let w = v(warm) - v(half)
set wfirst = "$&w"
let c = 30
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
let w = v(warm) - v(half)
set wlast = "$&w"
let w = v(xzone.vctat)
set vtestlo = "$&w"
set poslo = 15
if $wfirst < 0
  echo "low criterion search: no flip, cold at the first code"
  set ok = 0
else
  if $wlast > 0
    echo "low criterion search: no flip, trim range exhausted"
    set ok = 0
  else
    set codelow = 0
    set codehigh = 30
    repeat 5
      let w = $codehigh - $codelow
      if w > 1
        let w = floor(($codelow + $codehigh)/2)
        set codemid = "$&w"
let c = $codemid
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
        if v(warm) < v(half)
          set codehigh = $codemid
          let w = v(xzone.vctat)
          set vtestlo = "$&w"
        else
          set codelow = $codemid
        end
      end
    end
    set poslo = $codehigh
    if $codehigh > 29
      echo "low criterion search: flip at the end code"
      set ok = 0
    end
  end
end
alterparam tlo = 0

* HIGH CRITERION SEARCH
alterparam thi = $vnom
let c = 0
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
let w = v(hot) - v(half)
set wfirst = "$&w"
let c = 30
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
let w = v(hot) - v(half)
set wlast = "$&w"
let w = v(xzone.vctat)
set vtesthi = "$&w"
set poshi = 15
if $wfirst < 0
  echo "high criterion search: no flip, cold at the first code"
  set ok = 0
else
  if $wlast > 0
    echo "high criterion search: no flip, trim range exhausted"
    set ok = 0
  else
    set codelow = 0
    set codehigh = 30
    repeat 5
      let w = $codehigh - $codelow
      if w > 1
        let w = floor(($codelow + $codehigh)/2)
        set codemid = "$&w"
let c = $codemid
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
op
        if v(hot) < v(half)
          set codehigh = $codemid
          let w = v(xzone.vctat)
          set vtesthi = "$&w"
        else
          set codelow = $codemid
        end
      end
    end
    set poshi = $codehigh
    if $codehigh > 29
      echo "high criterion search: flip at the end code"
      set ok = 0
    end
  end
end
alterparam thi = 0

* UNTRIMMED TRIP POINTS
let c = 15
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = 15
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[l] = 1e-6
dc temp 100 -42 -4
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set lur = "$&lt"
set hur = "$&ht"
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
dc temp 100 -42 -4
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set luf = "$&lt"
set huf = "$&ht"

* TRIMMED TRIP POINTS AT EACH SUPPLY
let c = $poslo
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = $poshi
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
foreach tag 1 2 3
  set supply = $vnom
  if $tag = 2
    set supply = 1.08
  end
  if $tag = 3
    set supply = 1.32
  end
  set tstep = 1
  if $tag = 1
    set tstep = 0.25
  end
  let step = $supply - $vnom
  alterparam dsup = $&step
  reset
  save v(warm) v(hot) v(half) v(vdd) v(xzone.vctat) v(xzone.xdet.vdet) i(vsup)
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[l] = 1e-6
  dc temp 85 -42 -$tstep
  let lt = 1e9
  let ht = 1e9
  meas dc lt when v(warm)=v(half) fall=1
  meas dc ht when v(hot)=v(half) fall=1
  set lr$tag = "$&lt"
  set hr$tag = "$&ht"
  reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
  dc temp 85 -42 -$tstep
  let lt = 1e9
  let ht = 1e9
  meas dc lt when v(warm)=v(half) fall=1
  meas dc ht when v(hot)=v(half) fall=1
  set lf$tag = "$&lt"
  set hf$tag = "$&ht"
  let vda = 0
  let vdb = 0
  let vdd10 = 0
  let vdd55 = 0
  if $tag = 1
    meas dc vdd10 find v(xzone.xdet.vdet) at=10
    meas dc vdd55 find v(xzone.xdet.vdet) at=55
    let lcv1 = 0
    let lcv2 = 0
    let hcv1 = 0
    let hcv2 = 0
    let vcl = 0
    let vclf = 0
    let vchf = 0
    meas dc lcv1 find v(xzone.vctat) at=5
    meas dc lcv2 find v(xzone.vctat) at=15
    meas dc hcv1 find v(xzone.vctat) at=50
    meas dc hcv2 find v(xzone.vctat) at=60
    meas dc vcl find v(xzone.vctat) at=10
    meas dc vclf find v(xzone.vctat) at=$&lt
    meas dc vchf find v(xzone.vctat) at=$&ht
    set vd10 = "$&vdd10"
    set vd55 = "$&vdd55"
    let sl = (lcv2 - lcv1)/10
    let sh = (hcv2 - hcv1)/10
    set ctslo = "$&sl"
    set ctshi = "$&sh"
    set vcl = "$&vcl"
    set vclf = "$&vclf"
    set vchf = "$&vchf"
  end
  if $tag = 2
    meas dc vda find v(xzone.xdet.vdet) at=-40
    meas dc vdb find v(xzone.xdet.vdet) at=-30
    set vdcold = "$&vda"
    let sl = (vdb - vda)/10
    set vdcoldsl = "$&sl"
  end
  if $tag = 3
    meas dc vda find v(xzone.xdet.vdet) at=85
    meas dc vdb find v(xzone.xdet.vdet) at=75
    set vdhot = "$&vda"
    let sl = (vda - vdb)/10
    set vdhotsl = "$&sl"
  end
end
alterparam dsup = 0

* STEP AROUND THE FOUND CODES
let c = $poslo - 1
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = $poshi - 1
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[l] = 1e-6
dc temp 85 -20 -0.25
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set lrdn = "$&lt"
set hrdn = "$&ht"
let c = $poslo + 1
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = $poshi + 1
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xlon18.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin16.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin17.nsg13_lv_nmos[l] = 1e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[w] = 10e-6
alter @n.xzone.xdet.xhin18.nsg13_lv_nmos[l] = 1e-6
dc temp 85 -20 -0.25
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set lrup = "$&lt"
set hrup = "$&ht"

* RANGE AT THE END CODES
let c = 0
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = 0
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
dc temp 90 -38 -4
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set lfcold = "$&lt"
set hfcold = "$&ht"
let c = 30
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = 30
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
reset
alter @n.xzone.xdet.xlosh.nsg13_lv_nmos[mult] = 1e-9
alter @n.xzone.xdet.xhish.nsg13_lv_nmos[mult] = 1e-9
dc temp 90 -38 -4
let lt = 1e9
let ht = 1e9
meas dc lt when v(warm)=v(half) fall=1
meas dc ht when v(hot)=v(half) fall=1
set lfwarm = "$&lt"
set hfwarm = "$&ht"

* CORE CURRENT AT THE RUN TEMPERATURE
let c = $poslo
set poslonow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bl4 = $&s
alterparam bl3 = $&b3
alterparam bl2 = $&b2
alterparam bl1 = $&b1
alterparam bl0 = $&b0
let c = $poshi
set poshinow = "$&c"
let m = abs(c - 15)
let s = 0
if c < 14.5
  let s = 1
end
let b3 = floor(m/8)
let b2 = floor(m/4) - 2*floor(m/8)
let b1 = floor(m/2) - 2*floor(m/4)
let b0 = m - 2*floor(m/2)
alterparam bh4 = $&s
alterparam bh3 = $&b3
alterparam bh2 = $&b2
alterparam bh1 = $&b1
alterparam bh0 = $&b0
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
let a = abs($lur - 10)
let b = abs($luf - 10)
let low_untrimmed_c = (a + b + abs(a - b))/2
let a = abs($hur - 55)
let b = abs($huf - 55)
let high_untrimmed_c = (a + b + abs(a - b))/2
let low_hysteresis_c = $lr1 - $lf1
let high_hysteresis_c = $hr1 - $hf1
let low_step_c = ($lrup - $lrdn)/2
let high_step_c = ($hrup - $hrdn)/2
let low_trim_cold_c = $lfcold
let low_trim_warm_c = $lfwarm
let high_trim_cold_c = $hfcold
let high_trim_warm_c = $hfwarm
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
let vdet_10c_v = $vd10
let vdet_cold_1v08_v = $vdcold
let vdet_cold_1v08_slope_mv_k = $vdcoldsl*1000
let vdet_hot_1v32_v = $vdhot
let vdet_hot_1v32_slope_mv_k = $vdhotsl*1000
let low_ctat_slope_mv_k = $ctslo*1000
let high_ctat_slope_mv_k = $ctshi*1000
let low_cv_slope_mv_k = ($vclf - $vtestlo)/($lf1 - 27)*1000
let high_cv_slope_mv_k = ($vchf - $vtesthi)/($hf1 - 27)*1000
let low_net_slope_mv_k = low_ctat_slope_mv_k - low_cv_slope_mv_k
let high_net_slope_mv_k = high_ctat_slope_mv_k - high_cv_slope_mv_k
let vctat_10c_v = $vcl
let zone_current_ua = $icore
print low_code high_code low_untrimmed_c high_untrimmed_c
print low_rise_c low_fall_c high_rise_c high_fall_c
print low_hysteresis_c high_hysteresis_c low_step_c high_step_c
print low_trim_cold_c low_trim_warm_c high_trim_cold_c high_trim_warm_c
print vdet_slope_mv_k vdet_10c_v vdet_cold_1v08_v vdet_cold_1v08_slope_mv_k vdet_hot_1v32_v vdet_hot_1v32_slope_mv_k
print low_ctat_slope_mv_k high_ctat_slope_mv_k low_cv_slope_mv_k high_cv_slope_mv_k
print low_net_slope_mv_k high_net_slope_mv_k vctat_10c_v zone_current_ua
print low_drift_c high_drift_c

* The error rows get a figure only when both searches flipped inside the code range.
if $ok = 1
  let a = abs($lr1 - 10)
  let b = abs($lf1 - 10)
  let low_error_c = (a + b + abs(a - b))/2
  let a = abs($hr1 - 55)
  let b = abs($hf1 - 55)
  let high_error_c = (a + b + abs(a - b))/2
  print low_error_c high_error_c
end
.endc
.end
