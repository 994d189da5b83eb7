detect_block: trip, release, droop, edge count and current of gw_detect
* ------------------------------------------------------------------------------
* detect_block.sp    trip, release, droop and edges of the detector
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================
.param fk     = 25
.param freq   = {fk*1000}
.param a0     = 0.030
.param a1     = 0.030
.param ramp0  = 0.6m
.param ramp1  = 2.4m
.param clip   = 10
.param ibias  = 1u
.param tarm   = 100u
.param follow = 0
.param ascale = {1 + follow*(vdd/1.2 - 1)}

vdd   vdd  0    {vdd}
iib   ib   0    {ibias}
varm  arm  0    pwl 0 0 {tarm} 0 {tarm+100n} {vdd}

* amplitude held at a0, then ramped to a1; clip limits the swing to [0, clip]
* follow = 1 scales the amplitude with vdd, as the threshold is a supply ratio
bsrc  src  0    v = max(0, min(clip, 0.3 + ascale*(a0 + (a1-a0)*min(max((time-ramp0)/(ramp1-ramp0), 0), 1)) * sin(2*3.141592653589793*freq*time)))
rsrc  src  bp   5k

* ==============================================================================
* Device under test and its load
* ==============================================================================
xdut  vdd  0    bp   arm  det  ib   gw_detect

* input of a kit buffer
xlp   lout det  vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.36u ps=2.36u
xln   lout det  0    0    sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.78u ps=1.78u
xwl   det  0    cparasitic c=5f

.control
set num_threads=1
save v(vdd) v(bp) v(det) v(xdut.hold) i(vdd)

* ==============================================================================
* Trip, release and droop
* ==============================================================================
* The amplitude rises from 68 to 112 mV peak-to-peak (times vdd/1.2) over
* 1.8 ms, slowly against the hold node's settling, so the held valley is at
* equilibrium at the trip. A trip at the start of the ramp means it lies below
* the range. The trip is the amplitude of the first cycle that toggles det.
* The hysteresis is the step of the held valley while det is high, read in a
* cycle about 10 mV peak-to-peak above the trip, and the release is the trip
* less that step. Edges on the slopes of the tone would add the comparator's
* delay to both. Droop is the rise of the held valley over the cycle before the
* trip, including the valley's fall with the ramp (under 0.5 mV).
* The input-referred trip divides the half amplitude by the channel's gain at
* f0 from the 50 kOhm source, 39 on the 25 kHz range and 37 on the 100 kHz
* range (gatwake architecture, section 4.1).
foreach fk 25 100
  alterparam fk = $fk
  alterparam a0 = 0.034
  alterparam a1 = 0.056
  alterparam clip = 10
  alterparam follow = 1
  reset
  if $fk < 50
    tran 0.2u 2.8m 0 0.2u
    let gain = 39
  else
    tran 0.1u 2.8m 0 0.1u
    let gain = 37
  end
  let period = 1e-3/$fk

  * trip cycle
  meas tran ttrip when v(det)=0.6 rise=1 td=0.6m
  let tstart = ttrip - period
  meas tran bphi max v(bp) from=$&tstart to=$&ttrip
  meas tran bplo min v(bp) from=$&tstart to=$&ttrip
  let trip = (bphi - bplo)*1000
  let trip_in = trip/2/gain

  * droop of the held valley
  let tdroop0 = ttrip - 1.25*period
  let tdroop1 = ttrip - 0.25*period
  meas tran holdhi max v(xdut.hold) from=$&tdroop0 to=$&tdroop1
  meas tran holdlo min v(xdut.hold) from=$&tdroop0 to=$&tdroop1
  let droop = (holdhi - holdlo)*1000

  * hysteresis step of the held valley, 10 mV peak-to-peak above the trip
  let supply = v(vdd)[0]
  let rate = 2*(0.056 - 0.034)*(supply/1.2)/1.8e-3
  let tlevel = ttrip + 0.010/rate
  if tlevel gt 2.6e-3
    let tlevel = 2.6e-3
  end
  * start from a trough, as a search that starts near an edge can return the
  * edge before it
  let tlevel = (floor(tlevel/period - 0.75) + 1.75)*period
  meas tran tup when v(det)=0.6 rise=1 td=$&tlevel
  meas tran tdown when v(det)=0.6 fall=1 td=$&tup
  meas tran holdup find v(xdut.hold) at=$&tup
  meas tran holdstep min v(xdut.hold) from=$&tup to=$&tdown
  let hyst = (holdup - holdstep)*1000
  let release = trip - hyst

  * edges per cycle after the trip
  let dig = v(det) gt 0.6
  let n = length(dig)
  let rise = dig[1,n-1] and not dig[0,n-2]
  let tt = time[1,n-1]
  let win = (tt gt ttrip + period/2) and (tt lt ttrip + 20.5*period)
  let after = mean(rise and win)*length(rise)

  echo "trip_{$fk}k_mvpp = $&trip"
  echo "trip_{$fk}k_in_mv = $&trip_in"
  echo "release_{$fk}k_mvpp = $&release"
  echo "hysteresis_{$fk}k_mv = $&hyst"
  echo "droop_{$fk}k_mv = $&droop"
  echo "edges_after_trip_{$fk}k = $&after"
  set trip$fk = $&trip_in
  destroy all
end
let trip_lo = $trip25
let trip_hi = $trip25
if $trip100 lt $trip25
  let trip_lo = $trip100
else
  let trip_hi = $trip100
end
echo "trip_in_min_mv = $&trip_lo"
echo "trip_in_max_mv = $&trip_hi"

* ==============================================================================
* Edges per tone cycle and acquisition
* ==============================================================================
* Edges are counted over the last 0.4 ms, 10 cycles at 25 kHz and 40 at 100 kHz.
* The acquisition time is the first edge after arm with 100 mV peak-to-peak,
* present from the start, so the held valley starts from its tracking level.
foreach fk 25 100
  foreach ampl 0.030 0.050 1.0
    alterparam fk = $fk
    alterparam a0 = $ampl
    alterparam a1 = $ampl
    alterparam clip = 1.1
    alterparam follow = 0
    reset
    if $fk < 50
      tran 0.4u 0.9m 0 0.4u
    else
      tran 0.25u 0.9m 0 0.25u
    end
    let dig = v(det) gt 0.6
    let n = length(dig)
    let rise = dig[1,n-1] and not dig[0,n-2]
    let tt = time[1,n-1]
    let win = tt gt 0.5m
    let edges = mean(rise and win)*length(rise)
    if $ampl < 0.04
      echo "edges_60mvpp_{$fk}k = $&edges"
    end
    if $ampl > 0.04
      if $ampl < 0.5
        echo "edges_100mvpp_{$fk}k = $&edges"
        meas tran idd avg i(vdd) from=0.5m to=0.9m
        let idd_ua = -idd*1e6
        echo "idd_{$fk}k_ua = $&idd_ua"
        * a failed search keeps the preset, so no edge reads as the whole run
        let tacquire = 0.9m
        meas tran tacquire when v(det)=0.6 rise=1 td=100u
        let acquire = (tacquire - 100u)*1e6
        echo "acquire_{$fk}k_us = $&acquire"
      end
    end
    if $ampl > 0.5
      echo "edges_clipped_{$fk}k = $&edges"
    end
    destroy all
  end
end

* ==============================================================================
* Power-down
* ==============================================================================
* No bias current, disarmed, bp at 0 V as the core is off.
alterparam ibias = 0
alterparam a0 = 0
alterparam a1 = 0
alterparam clip = 0
alterparam tarm = 1
reset
tran 1u 200u 0 1u
meas tran ipd avg i(vdd) from=100u to=200u
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
