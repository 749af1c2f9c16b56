detector trip delay on the fast-mode ramp

* 80 uA into 2.1 pF
.param slope=38.1e6
.param ramp_start=3n

* Supply and control inputs
vdd vdd 0 {vdd}
vstart start 0 pwl(0 0 1n 0 1.1n {vdig})
vstop stop 0 pwl(0 0 28n 0 28.1n {vdig})

* X held at the supply, then discharged at the fast-mode slope
vx x 0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_start + vdd / slope} 0)

xdut x start stop tin vdd 0 detector

* Ring enable, control input and wire
ctin tin 0 25f

.control
set num_threads=1

* Find the trip voltage on a DC sweep of X
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
echo "sweeping x for the trip voltage"
dc vx 0 $supply 1m
meas dc trip_v find v(x) when v(xdut.trip_b) = $half rise=1
set trip = "$&trip_v"

* Time the ramp from the trip voltage to TIN falling
echo "running the ramp"
save v(x) v(tin)
tran 5p 30n 0 20p
let valid = 1
meas tran tin_set find v(tin) at=2.9n
if tin_set < $half
  echo "error: START did not set the latch"
  let valid = 0
end
let t_trip = -1
let t_tin = -1
meas tran t_trip when v(x) = $trip fall=1
meas tran t_tin when v(tin) = $half fall=1
let delay_ns = (t_tin - t_trip) * 1e9
if t_trip le 0 or t_tin le t_trip
  echo "error: TIN did not fall after the trip"
  let valid = 0
end

* Print the figures only from a clean run
if valid eq 1
  echo "trip_v = $trip"
  echo "delay_ns = $&delay_ns"
else
  echo "error: detector bench failed, no figures"
  quit 1
end
.endc

.end
