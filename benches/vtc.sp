spotvolt VTC transfer testbench

.param vdd=1.2 vdig=1.2
.csparam supply={vdd}
.csparam logic={vdig}

* Tighten the tolerance, because the ramps are compared to a few ps
.option reltol=1e-4

* Supply the channel
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* Drive the fast-mode phases
ven en 0 {vdig}
vmode mode 0 0
vpch pch_b 0 pulse(0 {vdig} 1512.5n 100p 100p 37.4n 50n)
vsin sin 0 pulse({vdig} 0 1515.6n 100p 100p 34.8n 50n)
vsgnd sgnd 0 pulse(0 {vdig} 1518.75n 100p 100p 31.15n 50n)
vstart start 0 pulse(0 {vdig} 1525n 100p 100p 24.9n 50n)
vdcg dcg 0 pulse(0 {vdig} 1525n 100p 100p 24.9n 50n)
vstop stop 0 pulse({vdig} 0 1518.75n 100p 100p 31.15n 50n)

* Step the input while SIN is open. After 0 V come five conversions at
* 0.9 V and three at 0.1 V, which show what a ramp keeps of the last one.
vsource source 0 pwl(
+ 0 0.1  1530n 0.100  1531n 0.125  1580n 0.125  1581n 0.150  1630n 0.150
+ 1631n 0.175  1680n 0.175  1681n 0.200  1730n 0.200  1731n 0.225  1780n 0.225
+ 1781n 0.250  1830n 0.250  1831n 0.275  1880n 0.275  1881n 0.300  1930n 0.300
+ 1931n 0.325  1980n 0.325  1981n 0.350  2030n 0.350  2031n 0.375  2080n 0.375
+ 2081n 0.400  2130n 0.400  2131n 0.425  2180n 0.425  2181n 0.450  2230n 0.450
+ 2231n 0.475  2280n 0.475  2281n 0.500  2330n 0.500  2331n 0.525  2380n 0.525
+ 2381n 0.550  2430n 0.550  2431n 0.575  2480n 0.575  2481n 0.600  2530n 0.600
+ 2531n 0.625  2580n 0.625  2581n 0.650  2630n 0.650  2631n 0.675  2680n 0.675
+ 2681n 0.700  2730n 0.700  2731n 0.725  2780n 0.725  2781n 0.750  2830n 0.750
+ 2831n 0.775  2880n 0.775  2881n 0.800  2930n 0.800  2931n 0.825  2980n 0.825
+ 2981n 0.850  3030n 0.850  3031n 0.875  3080n 0.875  3081n 0.900  3130n 0.900
+ 3131n 0.000  3180n 0.000  3181n 0.900  3430n 0.900  3431n 0.100)
rsource source vin 1k

* Hold 0.1 V through the same 1 kOhm for the precise run
vhold hold 0 0.1
rhold hold vin 1e12

* Build the front end, with ammeters on the sink and the detector input
xswitch vin c2b sin sgnd vdd vss input_switch
xcore x c2b pch_b dcg tin isink_core vdd vss vtc_core
* The isolated p-well of MDCG and MDUM sits on ISINK and forms a junction with its
* n-well ring and buried layer on VDD, 34 to 44 fF for the drawn well (the kit's
* isolbox model, 1.0 to 0.1 V reverse bias, tt). The kit's Magic extraction rules
* hold no such device, so neither the extraction nor LVS can carry it, and it
* stands here at its largest.
cisolbox isink_core vdd 44f
vsink isink_core isink 0
xbias iref isink mode en vdd vss bias
vdetector x x_detector 0
xdetector x_detector start stop tin vdd vss detector

* Load TIN with the ring input (estimate)
ctin tin 0 10f

* Hold a lone detector in reset for the trip sweep
vsweep sweep 0 0
xtrip sweep vss vdd tin_alone vdd vss detector

.control
set num_threads=1
let half_supply = supply / 2
let half_logic = logic / 2

* Find the trip of the lone detector
echo "vtc: sweeping the lone detector"
save v(xtrip.trip)
dc vsweep 0 $&supply 0.5m
meas dc trip_v when v(xtrip.trip)=$&half_supply
let found = 0
let found = trip_v * 0 + 1
if found = 0
  echo "vtc: the lone detector never trips"
  quit 1
end
let headroom = (supply - 0.45 - trip_v) * 1000
echo "headroom_mv = $&headroom"
set trip = "$&trip_v"

* Run the 34 conversions and the memory sequence
echo "vtc: converting 33 inputs, 0 V and the memory sequence"
save v(dcg) v(start) v(tin) v(x) v(xcore.dcg_on) v(xdetector.trip_b) i(vsink) i(vdetector)
tran 0.2n 3610n

* Report each ramp, and stop on a missed trip
let n = 0
while n < 42
  let k = n + 1
  unlet t_discharge t_trip
  meas tran t_discharge when v(dcg)=$&half_logic rise=$&k
  meas tran t_trip when v(tin)=$&half_supply fall=$&k
  let ramp = -1
  let ramp = (t_trip - t_discharge) * 1e9
  if ramp < 0 or ramp > 25.5
    echo "vtc: conversion $&n has no trip within its window"
    quit 1
  end
  if n < 33
    let input = 0.1 + 0.025 * n
    echo "vtc_point $&input $&ramp"
  end
  if n = 0
    echo "ramp_max_ns = $&ramp"
    unlet t_tin_rise
    meas tran t_tin_rise when v(tin)=$&half_supply rise=$&k
    let tin_high = -1
    let tin_high = (t_trip - t_tin_rise) * 1e9
    echo "vtc_first_tin $&tin_high"
  end

  * Sink current at the start of the 0.1 V ramp and at the trip, when the
  * output of the channel's own detector's second stage crosses half the
  * supply, which always comes before TIN falls and DCG opens (the lone
  * detector's trip voltage differs from this one's under mismatch)
  if n = 0
    unlet t_closed t_crossed
    meas tran t_closed when v(xcore.dcg_on)=$&half_supply rise=$&k
    let t_crossed = -1
    meas tran t_crossed when v(xdetector.trip_b)=$&half_supply fall=1 from=$&t_closed
    if t_crossed le t_closed or t_crossed ge t_trip
      echo "vtc: the detector's second stage does not switch within the 0.1 V ramp"
      quit 1
    end
    let t_early = t_closed + 0.1 * (t_crossed - t_closed)
    meas tran sink_early find i(vsink) at=$&t_early
    meas tran sink_trip find i(vsink) at=$&t_crossed
    meas tran detector_trip find i(vdetector) at=$&t_crossed
    echo "vtc_sink_fast $&sink_early $&sink_trip $&detector_trip"
  end

  * Time START to TIN fall at 0 V
  if n = 33
    unlet t_start
    meas tran t_start when v(start)=$&half_logic rise=$&k
    let ramp_zero = -1
    let ramp_zero = (t_trip - t_start) * 1e9
    if ramp_zero < 0
      echo "vtc: no START edge for the 0 V conversion"
      quit 1
    end
    echo "ramp_zero_ns = $&ramp_zero"
  end

  * Keep the 0.1 V ramps after 0.9 V and after 0.1 V
  if n = 39
    let after_high = ramp
  end
  if n = 41
    echo "vtc_memory $&after_high $&ramp"
  end
  let n = n + 1
end

* Convert 0.1 V twice in precise mode and take the second ramp
echo "vtc: converting 0.1 V in precise mode"
alter rsource r=1e12
alter rhold r=1k
alter vmode dc=$&logic
alter @vpch[pulse] = [ 0 $&logic 1512.5n 100p 100p 112.4n 200n ]
alter @vsin[pulse] = [ $&logic 0 1515.6n 100p 100p 109.8n 200n ]
alter @vsgnd[pulse] = [ 0 $&logic 1518.75n 100p 100p 106.15n 200n ]
alter @vstart[pulse] = [ 0 $&logic 1525n 100p 100p 99.9n 200n ]
alter @vdcg[pulse] = [ 0 $&logic 1525n 100p 100p 99.9n 200n ]
alter @vstop[pulse] = [ $&logic 0 1518.75n 100p 100p 106.15n 200n ]
tran 0.2n 1910n
unlet t_discharge t_trip t_closed t_crossed
meas tran t_discharge when v(dcg)=$&half_logic rise=2
meas tran t_trip when v(tin)=$&half_supply fall=2
let ramp = -1
let ramp = (t_trip - t_discharge) * 1e9
if ramp < 0 or ramp > 100
  echo "vtc: the precise conversion has no trip within its window"
  quit 1
end
echo "precise_ramp_max_ns = $&ramp"
meas tran t_closed when v(xcore.dcg_on)=$&half_supply rise=2
let t_crossed = -1
meas tran t_crossed when v(xdetector.trip_b)=$&half_supply fall=1 from=$&t_closed
if t_crossed le t_closed or t_crossed ge t_trip
  echo "vtc: the detector's second stage does not switch within the precise ramp"
  quit 1
end
let t_early = t_closed + 0.1 * (t_crossed - t_closed)
meas tran sink_early find i(vsink) at=$&t_early
meas tran sink_trip find i(vsink) at=$&t_crossed
meas tran detector_trip find i(vdetector) at=$&t_crossed
echo "vtc_sink_precise $&sink_early $&sink_trip $&detector_trip"

* Convert 0.1 V in fast mode with the control's phases at 1.08 V
echo "vtc: converting 0.1 V in fast mode with the logic supply at 1.08 V"
alter ven dc=1.08
alter vmode dc=0
alter @vpch[pulse] = [ 0 1.08 1512.5n 100p 100p 37.4n 50n ]
alter @vsin[pulse] = [ 1.08 0 1515.6n 100p 100p 34.8n 50n ]
alter @vsgnd[pulse] = [ 0 1.08 1518.75n 100p 100p 31.15n 50n ]
alter @vstart[pulse] = [ 0 1.08 1525n 100p 100p 24.9n 50n ]
alter @vdcg[pulse] = [ 0 1.08 1525n 100p 100p 24.9n 50n ]
alter @vstop[pulse] = [ 1.08 0 1518.75n 100p 100p 31.15n 50n ]
tran 0.2n 1560n
unlet t_discharge t_trip
meas tran t_discharge when v(dcg)=0.54 rise=1
meas tran t_trip when v(tin)=$&half_supply fall=1
let ramp = -1
let ramp = (t_trip - t_discharge) * 1e9
if ramp < 0 or ramp > 25.5
  echo "vtc: the conversion at the low logic supply has no trip within its window"
  quit 1
end
echo "vtc_low_logic $&ramp"
unlet t_tin_rise
meas tran t_tin_rise when v(tin)=$&half_supply rise=1
let tin_high = -1
let tin_high = (t_trip - t_tin_rise) * 1e9
echo "vtc_low_logic_tin $&tin_high"
.endc

.end
