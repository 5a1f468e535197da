criteria: one-point trim search at 27 C, then trip points over temperature and supply
.include ../circuits/kh_bias.spice

* SUPPLIES AND REFERENCE
VSUP VDD 0 {vdd}
VSUPB VDDB 0 {vdd}
EHALF HALF 0 VDD 0 0.5

* REFERENCE LAW
* law 0 is the chip's reference, 1 a PTAT current and 2 a flat one, all 100 nA at 27 C.
.param law=0
.param law_exp={law < 0.5 ? 1 : 0} law_ptat={abs(law - 1) < 0.5 ? 1 : 0} law_flat={law > 1.5 ? 1 : 0}
BIREF 0 IREF I=100n*({law_exp}*exp(1581*(1/300.15-1/(temper+273.15)))
+ + {law_ptat}*(temper+273.15)/300.15 + {law_flat})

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
* VCLO and VCHI hold a code position, 0 to 30 for codes -15 to +15, in the order in which the criterion
* moves from cold to warm. The pattern sources turn it into sign and magnitude bits, so a search is one
* dc sweep of the position.
VCLO CLO 0 15
VCHI CHI 0 15
BMLO MLO 0 V=floor(abs(v(clo)-15)+0.5)
BMHI MHI 0 V=floor(abs(v(chi)-15)+0.5)
BL4 L4S 0 V={vdd}*u(14.5-v(clo))
BL3 L3S 0 V={vdd}*floor(v(mlo)/8+0.01)
BL2 L2S 0 V={vdd}*(floor(v(mlo)/4+0.01)-2*floor(v(mlo)/8+0.01))
BL1 L1S 0 V={vdd}*(floor(v(mlo)/2+0.01)-2*floor(v(mlo)/4+0.01))
BL0 L0S 0 V={vdd}*(v(mlo)-2*floor(v(mlo)/2+0.01))
BH4 H4S 0 V={vdd}*u(14.5-v(chi))
BH3 H3S 0 V={vdd}*floor(v(mhi)/8+0.01)
BH2 H2S 0 V={vdd}*(floor(v(mhi)/4+0.01)-2*floor(v(mhi)/8+0.01))
BH1 H1S 0 V={vdd}*(floor(v(mhi)/2+0.01)-2*floor(v(mhi)/4+0.01))
BH0 H0S 0 V={vdd}*(v(mhi)-2*floor(v(mhi)/2+0.01))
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
ETL TLS 0 VDD 0 0
RTL TLS TL 10k
ETH THS 0 VDD 0 0
RTH THS TH 10k
VPD PDS 0 0
RPD PDS PD 10k

* ZONE CORE, CONTROLLER INPUTS AS LOAD
XZONE IZONE L4 L3 L2 L1 L0 H4 H3 H2 H1 H0 TL TH PD WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

* HYSTERESIS BRANCHES
* A dc sweep cannot follow the snap at a trip, so each trip is read on a static branch of the
* hysteresis. The branches are set through nets, which keep their names in an extracted core, where
* the devices are renumbered. The switches below are bench settings, static within an analysis and
* set between analyses by their control sources like the test and code sources; with every control
* at 0 the core is as drawn, and none of them stands between blocks in operation. VHOLD holds LOOUTB
* and HIOUTB low through 10 kOhm, so the hysteresis switches stay open (warm branch). VSHORT shorts
* the hysteresis segments through 1 Ohm, as those switches do while cold (cold branch, with VHOLD
* on as well). VFORCE drives LOOUT and HIOUT from VSTAGE for the output stages' own sweep.
VHOLD HOLD 0 0
VSHORT SHORT 0 0
VFORCE FORCE 0 0
VSTAGE STAGE 0 0.3
VHOLDLO HOLDLO 0 0
VHOLDHI HOLDHI 0 0
SLOHOLD xzone.xdet.looutb HOLDLO HOLD 0 benchsw
SHIHOLD xzone.xdet.hioutb HOLDHI HOLD 0 benchsw
SLOSHORT xzone.xdet.lon15 xzone.xdet.lon18 SHORT 0 shortsw
SHISHORT xzone.xdet.hin19 xzone.xdet.hin22 SHORT 0 shortsw
SLOFORCE xzone.xdet.loout STAGE FORCE 0 benchsw
SHIFORCE xzone.xdet.hiout STAGE FORCE 0 benchsw
.model benchsw sw vt=0.5 vh=0 ron=10k roff=1e15
.model shortsw sw vt=0.5 vh=0 ron=1 roff=1e15

* SOLVER
* Newton from the first guess alone never converges on this netlist, so every operating point goes
* straight to gmin stepping. itl2 bounds every gmin step as well as each sweep point, and most of an
* operating point's iterations are gmin steps that run into it: at 100 instead of 500 the runs took
* about 30 % less, with the same figures to every printed digit and no transient fallback (typical,
* slow and skew_fs nominal, eight samples at fast and skew_fs). At 500 it was needed while WARM and
* HOT still swung within the sweeps. itl1 stays at its default: at 500 it made each operating point
* that still fails cost five times as long (doc/failures.rst).
.option noopiter itl2=100
.nodeset v(xzone.vctat)=0.55 v(xzone.xdet.vdet)=0.85 v(xzone.xdet.rx)=0.52

.control
* Inner nets go by their schematic names. signoff writes them as the extracted core's own
* (xzone.xdet_loout) in this section too, and a net missing from the core stops the run with
* ngspice's "no such vector", so no figure is printed.
save v(warm) v(hot) v(half) v(vdd) v(xzone.vctat) v(xzone.xdet.vdet) v(xzone.xdet.loout) v(xzone.xdet.hiout) i(vsup) i(vholdhi)
set ok = 1

* MISMATCH SAMPLES
* A mismatch sample draws a threshold offset for every device. It needs only the searches and the
* trimmed trips at the nominal supply, so the untrimmed, supply and end-code sweeps are left out.
* kh_bias stays a schematic in every configuration, so its reference device tells a sample apart.
let offset = @n.xbias.xmref.nsg13_lv_nmos[delvto]
set sample = 0
if abs(offset) > 0
  set sample = 1
end

* STAGE THRESHOLDS
* With the stage outputs held, WARM and HOT no longer switch, so every trip is read where LOOUT or
* HIOUT crosses its output stage's threshold. That threshold comes from the stage's own sweep: LOOUT
* and HIOUT driven from VSTAGE in 2 mV steps, the threshold being the input at which WARM or HOT
* crosses half the supply. It holds for every analysis of the run, because the stage sees the
* inverter through its input gates alone and runs on the same IZONE and VDD, in the same corner and
* sample. Holding the stage output moves LOOUT and HIOUT by less than 0.1 mV through the gates'
* leakage. The threshold falls by about 1.3 mV/K, nearly linearly, so it is swept at 27 C (the
* searches) and 60 C and taken on the line through both. From 0 to 75 C the line stays within
* 2.5 mV of sweeps every 5 C (typical), which moves a trip by at most 0.12 C where LOOUT crosses
* slowest (20 mV/K). thr holds supply (nominal, 1.08, 1.32 V), then temperature (27, 60 C), then
* output (WARM, HOT), after a leading 0.
set thr = ( 0 )
set vnom = 0
foreach run 2 3 4
  set skip = 0
  if $sample = 1
    if $run <> 2
      set skip = 1
    end
  end
  if $skip = 0
    foreach at 27 60
      alter vforce dc = 1
      alter vhold dc = 0
      alter vshort dc = 0
      if $run = 3
        alter vsup dc = 1.08
        alter vsupb dc = 1.08
      end
      if $run = 4
        alter vsup dc = 1.32
        alter vsupb dc = 1.32
      end
      dc vstage 0.05 0.65 0.002 temp $at $at 1
      if $run = 2
        let w = v(vdd)[0]
        set vnom = "$&w"
      end
      foreach out 1 2
        if $out = 1
          let d = v(warm) - v(half)
        else
          let d = v(hot) - v(half)
        end
        let n = length(d)
        let k = 1
        let x = -1
        while k < n
          if d[k] >= 0
            if d[k-1] < 0
              let x = k - 1 + d[k-1]/(d[k-1] - d[k])
              break
            end
          end
          let k = k + 1
        end
        if x < 0
          echo "criteria: output stage $out did not switch between 0.05 and 0.65 V at $at C (sweep $run)"
          quit
        end
        let w = 0.05 + 0.002*x
        set thr = ( $thr "$&w" )
      end
    end
  end
end

* HYSTERESIS BRANCHES
* The warm branch holds the stage outputs low and keeps the hysteresis segments in the chain, and
* gives the falling trip and the searches. The cold branch shorts those segments and gives the
* rising trip. Each analysis sets every bench control itself and none resets the netlist, which
* cost 0.6 s a time. Every operating point goes straight to gmin stepping, which starts from
* 10 mS on every node and so forgets the last solution: without the resets the figures of the five
* nominal runs and eight samples at fast and skew_fs stayed the same to every printed digit.

* SEARCHES
* Criterion 1 is the low one (TEST_LO, WARM), 2 the high one (TEST_HI, HOT). A search keeps the first
* code position that drops the output at 27 C, the rule of the stepwise search on the chip (whose
* transient, benches/trim_search.sp, finds one code lower in three of six cases, doc/zone_core.rst),
* and ends when it holds two neighbouring positions, the upper one low and the lower one high. A position is
* tried with a dc sweep of temperature in 0.5 C steps from 67 C, above the trips it looks for, to
* 7 C, and is read at 27 C. Operating points taken at 27 C next to the flip code needed ngspice's
* transient fallback at skew_fs, sweeps in 2 or 4 C steps stopped at a flip or landed on false
* states of the npn diodes, with VCTAT 2 mV off and the output no longer monotonic in the code, and
* with the stage outputs held a 1 C step still failed next to the low flip in the nominal skew_fs
* run (doc/failures.rst). The middle position is tried first. Each sweep's trip predicts the flip
* position, from the trip's move a position measured between the last two sweeps, or at first from
* its value in the search modes at tt (1.3 C in TEST_LO, 0.6 C in TEST_HI, where three CTAT units
* give a steeper VCTAT). A sweep without a trip between 65 and 7 C bisects instead. The prediction
* only orders the sweeps; the result is the bracketed flip.
set pos1 = 15
set pos2 = 15
set vtest1 = 0
set vtest2 = 0
foreach crit 1 2
  set lo = -1
  set hi = 31
  set p = 15
  set tries = 0
  set slope0 = 1.3
  if $crit = 2
    set slope0 = 0.6
  end
  set slope = $slope0
  set plast = -1
  set tlast = 0
  let w = 1 + $crit
  set i27 = "$&w"
  let w = 3 + $crit
  set i60 = "$&w"
  repeat 12
    let w = $tries + 1
    set tries = "$&w"
    alter vforce dc = 0
    alter vhold dc = 1
    alter vshort dc = 0
    alter vsup dc = $vnom
    alter vsupb dc = $vnom
    alter vclo dc = 15
    alter vchi dc = 15
    if $crit = 1
      alter etl gain = 1
      alter eth gain = 0
      alter vclo dc = $p
    else
      alter etl gain = 0
      alter eth gain = 1
      alter vchi dc = $p
    end
    dc temp 67 7 -0.5
    if $crit = 1
      let d = v(xzone.xdet.loout)
    else
      let d = v(xzone.xdet.hiout)
    end
    let n = length(d)
    let tv = 67 - 0.5*vector(n)
    let d = d - $thr[$i27] - ($thr[$i60] - $thr[$i27])*(tv - 27)/33
    let vc = v(xzone.vctat)
    if n < 121
      echo "criterion $crit search: the sweep at position $p stopped early"
      set ok = 0
      break
    end
    if d[80] < 0
      set hi = $p
      let w = vc[80]
      set vtest$crit = "$&w"
    else
      set lo = $p
    end
    let w = $hi - $lo
    if w < 1.5
      break
    end

* Next position, kept strictly inside the bracket
    let k = 5
    let x = -1
    while k < n
      if d[k] < 0
        if d[k-1] >= 0
          let x = k - 1 + d[k-1]/(d[k-1] - d[k])
          break
        end
      end
      let k = k + 1
    end
    if x >= 0
      let t = 67 - 0.5*x
      if $plast >= 0
        let w = (t - $tlast)/($p - $plast)
        if w > $slope0/3
          if w < 3*$slope0
            set slope = "$&w"
          end
        end
      end
      let q = floor($p + (27 - t)/$slope) + 1
      set plast = $p
      set tlast = "$&t"
    else
      let q = floor(($lo + $hi)/2)
    end
    if q < $lo + 1
      let q = $lo + 1
    end
    if q > $hi - 1
      let q = $hi - 1
    end
    set p = "$&q"
  end
  let w = $hi - $lo
  if w > 1.5
    echo "criterion $crit search: no neighbouring positions after $tries sweeps"
    set ok = 0
  end
  if $hi = 0
    echo "criterion $crit search: no flip, cold at the first code"
    set ok = 0
  end
  if $hi = 30
    echo "criterion $crit search: flip at the end code"
    set ok = 0
  end
  if $hi = 31
    echo "criterion $crit search: no flip, trim range exhausted"
    set hi = 30
    set ok = 0
  end
  set pos$crit = $hi
  echo "criterion $crit search: position $hi after $tries sweeps"
end

* TRIP POINTS
* Sweeps: 1 untrimmed (signed, from the falling trip), 2 to 4 trimmed at the nominal supply, 1.08 V
* and 1.32 V (falling trip only), 7 and 8 at the end codes. Branch 1 is the cold one, 2 the warm one.
* A sweep runs from hot to cold, each point starting from the one before. A trip is read where
* LOOUT or HIOUT first falls through its stage threshold, linearly between the two points around it.
* Each sweep starts four steps early and those points are not read: at slow, before the stage
* outputs were held, the points just after the first operating point settled on a false state of
* the output stage (HOT low for one or two points, then high again). The error rows rest on sweep 2
* in 0.25 C steps (0.5 C steps for a mismatch sample, which halves its cost; a trip is then read to
* 0.25 C), the supply sweeps on 0.5 C steps. A mismatch sample starts at 75 C as well, since a high
* rising trip can lie above 65 C. The untrimmed and end-code sweeps take 4 C steps, and the step
* figures are the mean code step between the end codes. A branches value of 3 keeps the warm
* branch alone, 4 skips the sweep.
foreach run 1 2 3 4 7 8
  set start = 75
  set stop = -10
  set step = 0.25
  set supply = $vnom
  set stage = 1
  set code1 = $pos1
  set code2 = $pos2
  set branches = 2
  if $run = 1
    set start = 100
    set stop = -42
    set step = 4
    set code1 = 15
    set code2 = 15
    set branches = 3
  end
  if $run = 3
    set supply = 1.08
    set stage = 2
    set stop = -42
    set step = 0.5
    set branches = 3
  end
  if $run = 4
    set supply = 1.32
    set stage = 3
    set start = 85
    set step = 0.5
    set branches = 3
  end
  if $run > 6
    set start = 100
    set stop = -42
    set step = 4
    set code1 = 0
    set code2 = 0
    set branches = 3
  end
  if $run = 8
    set code1 = 30
    set code2 = 30
  end
  if $sample = 1
    if $run <> 2
      set branches = 4
    else
      set step = 0.5
    end
  end
  foreach branch 1 2
    set skip = 0
    if $branches = 3
      if $branch = 1
        set skip = 1
      end
    end
    if $branches = 4
      set skip = 1
    end
    if $skip = 0
      alter vforce dc = 0
      alter vhold dc = 1
      alter vshort dc = 0
      alter etl gain = 0
      alter eth gain = 0
      if $branch = 1
        alter vshort dc = 1
      end
      alter vclo dc = $code1
      alter vchi dc = $code2
      alter vsup dc = $supply
      alter vsupb dc = $supply
      let first = $start + 4*$step
      set first = "$&first"
      dc temp $first $stop -$step
      foreach out 1 2
        if $out = 1
          let d = v(xzone.xdet.loout)
        else
          let d = v(xzone.xdet.hiout)
        end
        let n = length(d)
        let tv = $first - $step*vector(n)
        let w = $out + 4*$stage - 3
        set i27 = "$&w"
        let w = $out + 4*$stage - 1
        set i60 = "$&w"
        let d = d - $thr[$i27] - ($thr[$i60] - $thr[$i27])*(tv - 27)/33
        let k = 5
        let x = -1
        while k < n
          if d[k] < 0
            if d[k-1] >= 0
              let x = k - 1 + d[k-1]/(d[k-1] - d[k])
              break
            end
          end
          let k = k + 1
        end
        let trip = 1e9
        if x >= 0
          let trip = $first - $step*x
        end
        set trip$out$run$branch = "$&trip"

* VCTAT at the trip, for the crossing's slope
        let vc = v(xzone.vctat)
        let w = 0
        if x >= 0
          let a = floor(x)
          let w = vc[a] + (x - a)*(vc[a+1] - vc[a])
        end
        set vtrip$out$run$branch = "$&w"
      end

* Rail, CTAT and core current on the warm branch, at the nominal point alone
      if $run = 2
        if $branch = 2
          if $sample = 0
            let vd = v(xzone.xdet.vdet)
            let vc = v(xzone.vctat)
* At 27 C HIOUTB is high in operation and draws nothing, while held low it takes the stage's
* limited current. LOOUTB is low in operation as well as held, and keeps its current.
            let is = (-i(vsup) - i(vholdhi))*1e6
            let vd10 = vd[4 + (75 - 10)/0.25]
            let vd55 = vd[4 + (75 - 55)/0.25]
            let ctslo = (vc[4 + (75 - 15)/0.25] - vc[4 + (75 - 5)/0.25])/10
            let ctshi = (vc[4 + (75 - 60)/0.25] - vc[4 + (75 - 50)/0.25])/10
            let vcl = vc[4 + (75 - 10)/0.25]
            let icore = is[4 + (75 - 27)/0.25]
            set vd10 = "$&vd10"
            set vd55 = "$&vd55"
            set ctslo = "$&ctslo"
            set ctshi = "$&ctshi"
            set vcl = "$&vcl"
            set icore = "$&icore"
          end
        end
      end
      if $run = 3
        if $branch = 2
          let vd = v(xzone.xdet.vdet)
          let vdcold = vd[4 + (75 + 40)/0.5]
          let vdcoldsl = (vd[4 + (75 + 30)/0.5] - vdcold)/10
          set vdcold = "$&vdcold"
          set vdcoldsl = "$&vdcoldsl"
        end
      end
      if $run = 4
        if $branch = 2
          let vd = v(xzone.xdet.vdet)
          let vdhot = vd[4]
          let vdhotsl = (vdhot - vd[4 + 10/0.5])/10
          set vdhot = "$&vdhot"
          set vdhotsl = "$&vdhotsl"
        end
      end
    end
  end
end

* FIGURES
* Trip names: trip, output (1 WARM, 2 HOT), sweep, branch. Larger of two is (a+b+|a-b|)/2.
let low_code = $pos1 - 15
let high_code = $pos2 - 15
let low_rise_c = $trip121
let low_fall_c = $trip122
let high_rise_c = $trip221
let high_fall_c = $trip222
let low_hysteresis_c = $trip121 - $trip122
let high_hysteresis_c = $trip221 - $trip222
if $sample = 0
  let low_untrimmed_c = $trip112 - 10
  let high_untrimmed_c = $trip212 - 55
  let low_step_c = ($trip182 - $trip172)/30
  let high_step_c = ($trip282 - $trip272)/30
  let low_trim_cold_c = $trip172
  let low_trim_warm_c = $trip182
  let high_trim_cold_c = $trip272
  let high_trim_warm_c = $trip282
  let hi = ($trip122 + $trip132 + abs($trip122 - $trip132))/2
  let hi = (hi + $trip142 + abs(hi - $trip142))/2
  let lo = ($trip122 + $trip132 - abs($trip122 - $trip132))/2
  let lo = (lo + $trip142 - abs(lo - $trip142))/2
  let low_drift_c = hi - lo
  let hi = ($trip222 + $trip232 + abs($trip222 - $trip232))/2
  let hi = (hi + $trip242 + abs(hi - $trip242))/2
  let lo = ($trip222 + $trip232 - abs($trip222 - $trip232))/2
  let lo = (lo + $trip242 - abs(lo - $trip242))/2
  let high_drift_c = hi - lo
  let vdet_slope_mv_k = ($vd55 - $vd10)/45*1000
  let vdet_10c_v = $vd10
  let vdet_cold_1v08_v = $vdcold
  let vdet_cold_1v08_slope_mv_k = $vdcoldsl*1000
  let vdet_hot_1v32_v = $vdhot
  let vdet_hot_1v32_slope_mv_k = $vdhotsl*1000
  let low_ctat_slope_mv_k = $ctslo*1000
  let high_ctat_slope_mv_k = $ctshi*1000
  let low_cv_slope_mv_k = ($vtrip122 - $vtest1)/($trip122 - 27)*1000
  let high_cv_slope_mv_k = ($vtrip222 - $vtest2)/($trip222 - 27)*1000
  let low_net_slope_mv_k = low_ctat_slope_mv_k - low_cv_slope_mv_k
  let high_net_slope_mv_k = high_ctat_slope_mv_k - high_cv_slope_mv_k
  let vctat_10c_v = $vcl
  let zone_current_ua = $icore
end
print low_code high_code low_rise_c low_fall_c high_rise_c high_fall_c
print low_hysteresis_c high_hysteresis_c
if $sample = 0
  print low_untrimmed_c high_untrimmed_c low_step_c high_step_c
  print low_trim_cold_c low_trim_warm_c high_trim_cold_c high_trim_warm_c
  print vdet_slope_mv_k vdet_10c_v vdet_cold_1v08_v vdet_cold_1v08_slope_mv_k vdet_hot_1v32_v vdet_hot_1v32_slope_mv_k
  print low_ctat_slope_mv_k high_ctat_slope_mv_k low_cv_slope_mv_k high_cv_slope_mv_k
  print low_net_slope_mv_k high_net_slope_mv_k vctat_10c_v zone_current_ua
  print low_drift_c high_drift_c
end

* The error rows get a figure only when both searches flipped inside the code range and every
* trimmed trip lies inside its sweep.
if $trip121 > 1e8
  echo "low criterion: no rising trip between 75 and -10 C"
  set ok = 0
end
if $trip122 > 1e8
  echo "low criterion: no falling trip between 75 and -10 C"
  set ok = 0
end
if $trip221 > 1e8
  echo "high criterion: no rising trip between 75 and -10 C"
  set ok = 0
end
if $trip222 > 1e8
  echo "high criterion: no falling trip between 75 and -10 C"
  set ok = 0
end
if $ok = 1
  let a = abs($trip121 - 10)
  let b = abs($trip122 - 10)
  let low_error_c = (a + b + abs(a - b))/2
  let a = abs($trip221 - 55)
  let b = abs($trip222 - 55)
  let high_error_c = (a + b + abs(a - b))/2
  print low_error_c high_error_c
end
.endc
.end
