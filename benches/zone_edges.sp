zone_edges: held error with a zone forced where a misplaced criterion leaves it, or with a zone step in a hold

.param zone=1 step=0

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VPD PD 0 0
BIREF 0 IREF I=100n*exp(1581*(1/300.15-1/(temper+273.15)))

* LEG SELECTS
* zone is 0 (cold), 1 (mid) or 2 (hot). With step = 1 the part starts in mid and leg C is
* switched on 3 us into the first hold, break before make, as the controller does it. An
* idle leg's drain floats. With step = 1 leg C runs into its dump from the start, since the
* controller opens the dump during the debounce, eight or more cycles before the step.
.param bsel={zone < 1.5 ? 1 : 0} csel={zone < 0.5 ? 1 : 0}
.param tstep={step > 0.5 ? 5.5u : 1}
VBON BONS 0 {bsel*vdd}
VBDUMP BDUMPS 0 0
VCON CONS 0 PWL(0 {csel*vdd} {tstep+10n} {csel*vdd} {tstep+15n} {vdd})
VCDUMP CDUMPS 0 PWL(0 {step*vdd} {tstep} {step*vdd} {tstep+5n} 0)
RBON BONS B_ON 1k
RBDUMP BDUMPS B_DUMP 1k
RCON CONS C_ON 1k
RCDUMP CDUMPS C_DUMP 1k
CBON B_ON 0 5f
CBDUMP B_DUMP 0 5f
CCON C_ON 0 5f
CCDUMP C_DUMP 0 5f
XBIAS IREF IOTA IZONE B_ON B_DUMP C_ON C_DUMP PD VDD 0 kh_bias
CWIOTA IOTA 0 10f                                 ; bias wire to the OTA, estimated

* ZONE CORE LOAD ON IZONE
* A PMOS diode of the zone core's input size stands in for the core, which the criteria bench holds.
XMZ1 IZONE IZONE VDD VDD sg13_lv_pmos w=2.15u l=2u
XMZ2 IZONE IZONE VDD VDD sg13_lv_pmos w=2.15u l=2u
XMZ3 IZONE IZONE VDD VDD sg13_lv_pmos w=2.15u l=2u
XMZ4 IZONE IZONE VDD VDD sg13_lv_pmos w=2.15u l=2u

* TRACK
* SAMPLE at 100 kS/s, 2.5 us high, through the drive of a minimum kit inverter. The run starts
* tracking, so the operating point finds the hold node on the input.
VTRACK TRACKS 0 PULSE({vdd} 0 2.5u 5n 5n 7.495u 10u)
RTRACK TRACKS TRACK 2k
CWTRACK TRACK 0 5f                                ; controller to the sampler, estimated

* INPUT
* Levels 0.5 0.5 0.1 0.1 0.3 0.5 0.3 0.1 0.5, each stepped in 0.5 us into the previous hold.
VSRC VSRC 0 PWL(
+ 0u 0.5 13u 0.5 13.005u 0.1 33u 0.1 33.005u 0.3 43u 0.3
+ 43.005u 0.5 53u 0.5 53.005u 0.3 63u 0.3 63.005u 0.1 73u 0.1
+ 73.005u 0.5 )
RSRC VSRC VIN 10k

* SIGNAL PATH AND DAC LOAD
XSAMPLER VIN VH TRACK PD VDD 0 kh_sampler
XOTA VH VOUT VOUT IOTA PD VDD 0 kh_ota
CWFB VOUT 0 15f                                   ; output and feedback wire, estimated
XDAC VOUT 0 cap_cmim w=36.5u l=36.5u

.control
save v(vout) v(vsrc)
tran 10n 95u 0 20n

* HELD VALUES, 2.5 US INTO EACH HOLD
* The endpoints are samples 1 and 3. Sample 0 is read before a zone step and is left out.
let levels = vector(9)
let levels[0] = 0.5
let levels[1] = 0.5
let levels[2] = 0.1
let levels[3] = 0.1
let levels[4] = 0.3
let levels[5] = 0.5
let levels[6] = 0.3
let levels[7] = 0.1
let levels[8] = 0.5
let held = vector(9)
let k = 0
while k < 9
  let when = k*10u + 5u
  meas tran hv find v(vout) at=$&when
  let held[k] = hv
  let k = k + 1
end
let gain = (held[1] - held[3])/(levels[1] - levels[3])
let err = held - (held[3] + gain*(levels - levels[3]))
let worst = 0
let k = 1
while k < 9
  if abs(err[k]) > worst
    let worst = abs(err[k])
  end
  let k = k + 1
end
print err
let held_error_mv = worst*1e3
let first_error_mv = err[0]*1e3
echo "held_error_mv = $&held_error_mv"
echo "first_error_mv = $&first_error_mv"
.endc
.end
