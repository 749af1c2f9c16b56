spotvolt noise, sink at mid-ramp and detector at its trip

.param vdd=1.2 vdig=1.2

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise of this clocked circuit is an estimate from .noise
* at two bias points, integrated over one conversion by the post script

* Front end in its ramp state: SIN open, SGND closed, PCH off, DCG on
xswitch vin c2b sin sgnd vdd 0 input_switch
xcore x c2b pch_b dcg tin isink vdd 0 vtc_core
* The isolated p-well of MDCG and MDUM sits on ISINK and forms a junction with its
* n-well ring and buried layer on VDD, 34 to 44 fF for the drawn well (the kit's
* isolbox model, 1.0 to 0.1 V reverse bias, tt). The kit's Magic extraction rules
* hold no such device, so neither the extraction nor LVS can carry it, and it
* stands here at its largest.
cisolbox isink vdd 44f
xbias iref isink mode en vdd 0 bias
xload x start_load stop_load tin_load vdd 0 detector
vsupply vdd 0 {vdd}
vinput vin 0 0.5
vsin sin 0 0
vsgnd sgnd 0 {vdig}
vpch pch_b 0 {vdig}
vdcg dcg 0 {vdig}
vtin tin 0 {vdd}
ven en 0 {vdig}
vmode mode 0 0
vstart_load start_load 0 0
vstop_load stop_load 0 0
iref 0 iref dc 10u

* Hold X within the ramp and sense its current as a voltage
vx x 0 dc {vdd / 2 + 0.125} ac 1
hsense sense 0 vx 1

* One capacitor unit alone, for C2
xunit unit 0 cap_cmim w=12.9u l=12.9u
vunit unit 0 dc 0 ac 1

* Detector alone, X from a source
xdetector xd start_detector stop_detector tin_detector vdd 0 detector
vxd xd 0 dc {vdd} ac 1
vstart_detector start_detector 0 0
vstop_detector stop_detector 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Supply levels as vectors
op
let half = 0.5 * v(vdd)
set half = "$&half"
let logic = v(sgnd)
set logic = "$&logic"
let supply = v(vdd)
echo "noise_param supply_v $&supply"
set supply = "$&supply"

* Capacitances at 1 MHz from the imaginary current
ac lin 1 1meg 1meg
let ctot = abs(imag(i(vx))) / (2 * pi * 1e6)
let cunit = abs(imag(i(vunit))) / (2 * pi * 1e6)
echo "noise_param ctot_f $&ctot"
echo "noise_param cunit_f $&cunit"
let share = 4 * cunit / ctot
set share = "$&share"

* Trip of the detector and its gain there
dc vxd 0 1.32 1m
meas dc trip_v find v(xd) when v(xdetector.trip_b) = $half
let slope = deriv(v(xdetector.trip))
meas dc gain find slope when v(xdetector.trip_b) = $half
echo "noise_param trip_v $&trip_v"
echo "noise_param gain $&gain"
set trip = "$&trip_v"
alter vxd dc = $trip

* Detector output noise at the trip
* Each noise analysis makes a spectrum plot and a totals plot
noise v(xdetector.trip) vxd dec 20 1k 10g
setplot noise1
wrdata noise_detector.txt onoise_spectrum

* Sink noise into X in both modes, with X at the middle of the ramp of the
* lowest and of the highest input
set inputs = ( 0.1 0.9 )
set txt = ".txt"
foreach side low high
  set input = $inputs[1]
  shift inputs
  let xbias = ($supply - $input * $share + $trip) / 2
  echo "noise_param input_$side $input"
  echo "noise_param xbias_$side $&xbias"
  alter vx dc = $&xbias
  alter vmode dc = 0
  op
  let current = abs(i(vx))
  echo "noise_param current_fast_$side $&current"
  noise v(sense) vx dec 20 1k 10g
  setplot previous
  wrdata noise_sink_fast_$side$txt onoise_spectrum
  alter vmode dc = $logic
  op
  let current = abs(i(vx))
  echo "noise_param current_precise_$side $&current"
  noise v(sense) vx dec 20 1k 10g
  setplot previous
  wrdata noise_sink_precise_$side$txt onoise_spectrum
end
.endc
.end
