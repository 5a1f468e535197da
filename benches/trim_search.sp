trim_search: the one-point trim search as made on the chip, one code at a time in a transient

* crit 1 is the low criterion (TRIM_TEST 01: TEST_LO, read on WARM), 2 the high one (TRIM_TEST 10:
* TEST_HI, read on HOT). wait is the time each code is held before the next, the wait of the
* procedure in the README.
.param crit=1 wait=200u
.csparam crit_v={crit}
.csparam wait_s={wait}
.csparam supply={vdd}

.include ../circuits/kh_bias.spice
.include ../circuits/kh_zone.spice
.include ../circuits/kh_ctat.spice
.include ../circuits/kh_detector.spice
.option method=gear reltol=1e-4 itl4=100 chgtol=1e-16 rshunt=1e12

* SUPPLIES AND REFERENCE
VSUP VDD 0 {vdd}
VSUPB VDDB 0 {vdd}
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* CONTROLLER OUTPUTS, THROUGH 10 KOHM
* PD low. In a search mode the controller holds the mid zone with no leg parked: leg B on the OTA,
* leg C in its dump. The test line of the search rises at 5 us with a 10 ns edge, the other stays low.
VPD PDS 0 0
RPD PDS PD 10k
VBON BONS 0 {vdd}
RBON BONS B_ON 10k
VCDUMP CDUMPS 0 {vdd}
RCDUMP CDUMPS C_DUMP 10k
VLOW LOWS 0 0
RLOW LOWS LOW 10k
VTL TLS 0 PWL(0 0 5u 0 5.01u {(2-crit)*vdd})
RTL TLS TEST_LO 10k
VTH THS 0 PWL(0 0 5u 0 5.01u {(crit-1)*vdd})
RTH THS TEST_HI 10k
VIOTA IOTA 0 0.7
XBIAS IREF IOTA IZONE B_ON LOW LOW C_DUMP PD VDDB 0 kh_bias

* TRIM CODES
* Each code line is driven through 10 kOhm. The lines start at code 0; the control section below
* writes the searched code's steps into their PWL sources: -15 from the start, then one code up
* every wait from 5 us + wait, with 10 ns edges. Bit 4 is the sign (high for a negative code), bits
* 3 to 0 the magnitude, as on the pins.
VL4 LS4 0 PWL(0 0)
VL3 LS3 0 PWL(0 0)
VL2 LS2 0 PWL(0 0)
VL1 LS1 0 PWL(0 0)
VL0 LS0 0 PWL(0 0)
VH4 HS4 0 PWL(0 0)
VH3 HS3 0 PWL(0 0)
VH2 HS2 0 PWL(0 0)
VH1 HS1 0 PWL(0 0)
VH0 HS0 0 PWL(0 0)
RL4 LS4 L4 10k
RL3 LS3 L3 10k
RL2 LS2 L2 10k
RL1 LS1 L1 10k
RL0 LS0 L0 10k
RH4 HS4 H4 10k
RH3 HS3 H3 10k
RH2 HS2 H2 10k
RH1 HS1 H1 10k
RH0 HS0 H0 10k

* ZONE CORE, THE CONTROLLER'S SYNCHRONISER INPUTS AS LOAD
XZONE IZONE L4 L3 L2 L1 L0 H4 H3 H2 H1 H0 TEST_LO TEST_HI LOW WARM HOT PD VDD 0 kh_zone
CWARM WARM 0 3f
CHOT HOT 0 3f

* PROBES
* OUT2 is the output of the searched criterion, WARM or HOT.
EOUT OUT 0 WARM 0 {2-crit}
EOUT2 OUT2 OUT HOT 0 {crit-1}

.control
set num_threads=1
save v(out2)

* CODE STEPS
* Position k (0 to 30) holds code k - 15 from its start to the next step, two PWL points a position.
let pw4 = 0*vector(124)
let pw3 = 0*vector(124)
let pw2 = 0*vector(124)
let pw1 = 0*vector(124)
let pw0 = 0*vector(124)
let k = 0
while k lt 31
  let m = abs(k - 15)
  let i = 4*k
  let t_start = 5e-6 + k*wait_s + 10e-9
  if k lt 0.5
    let t_start = 0
  end
  let t_end = 5e-6 + (k + 1)*wait_s
  let pw4[i] = t_start
  let pw4[i + 2] = t_end
  let pw4[i + 1] = supply*(k lt 14.5)
  let pw4[i + 3] = pw4[i + 1]
  let pw3[i] = t_start
  let pw3[i + 2] = t_end
  let pw3[i + 1] = supply*floor(m/8)
  let pw3[i + 3] = pw3[i + 1]
  let pw2[i] = t_start
  let pw2[i + 2] = t_end
  let pw2[i + 1] = supply*(floor(m/4) - 2*floor(m/8))
  let pw2[i + 3] = pw2[i + 1]
  let pw1[i] = t_start
  let pw1[i + 2] = t_end
  let pw1[i + 1] = supply*(floor(m/2) - 2*floor(m/4))
  let pw1[i + 3] = pw1[i + 1]
  let pw0[i] = t_start
  let pw0[i + 2] = t_end
  let pw0[i + 1] = supply*(m - 2*floor(m/2))
  let pw0[i + 3] = pw0[i + 1]
  let k = k + 1
end
if crit_v lt 1.5
  alter @vl4[pwl] = pw4
  alter @vl3[pwl] = pw3
  alter @vl2[pwl] = pw2
  alter @vl1[pwl] = pw1
  alter @vl0[pwl] = pw0
else
  alter @vh4[pwl] = pw4
  alter @vh3[pwl] = pw3
  alter @vh2[pwl] = pw2
  alter @vh1[pwl] = pw1
  alter @vh0[pwl] = pw0
end

* TRANSIENT
let t_stop = 5e-6 + 31*wait_s
tran 100n $&t_stop 0 200n
let half = supply/2

* READINGS
* The controller passes WARM and HOT to ZONE through two flip-flops at 1 MHz, so a ZONE read at
* the end of a wait shows the output as it was 2 us before. Each code is read 3 us before the next
* code is set; the code kept is the first that reads low.
let code_found = 16
let later_high_readings = 0
let k = 0
while k lt 31
  let t_read = 5e-6 + (k + 1)*wait_s - 3e-6
  meas tran reading find v(out2) at=$&t_read
  if reading lt half
    if code_found gt 15.5
      let code_found = k - 15
    end
  else
    if code_found lt 15.5
      let later_high_readings = later_high_readings + 1
    end
  end
  let k = k + 1
end

* DELAYS
* entry_us: from the test line's edge to the output's first rise through half the supply (0 when it
* is high from the start, as WARM is at 27 C). flip_delay_us: from the step to the code found to the
* output's fall through half the supply, looked for from the reading before that step, so a fall in
* the last 3 us of the wait before gives a negative delay.
meas tran out_start find v(out2) at=5e-6
let entry_us = 0
if out_start lt half
  meas tran t_high when v(out2)=$&half rise=1
  let entry_us = (t_high - 5e-6)*1e6
end
let flip_delay_us = -1
if code_found lt 15.5
  let t_step = 5e-6 + (code_found + 15)*wait_s
  let t_from = t_step - 3e-6
  meas tran t_flip when v(out2)=$&half fall=1 from=$&t_from
  let flip_delay_us = (t_flip - t_step)*1e6
else
  echo "trim search: no code of the range reads low"
end
if code_found lt -14.5
  echo "trim search: the output reads low at the first code"
end
print code_found flip_delay_us entry_us later_high_readings
.endc
.end
