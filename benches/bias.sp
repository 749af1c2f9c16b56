bias output current over the sink node, both modes and power-down

* Supply, enable and mode
vdd vdd 0 {vdd}
ven en 0 {vdig}
vmode mode 0 0

* Reference into the bias, and the sink node held by a source
iref vdd iref dc 10u
visink isink 0 {vdd - 0.05}

xdut iref isink mode en vdd 0 bias

.control
set num_threads=1

op
let supply = v(vdd)
let logic = v(en)
let top = supply - 0.05
set top = "$&top"
set logic = "$&logic"

* Sweep the sink node in fast mode
echo "sweeping isink in fast mode"
dc visink 0.45 $top 5m
let sink_ua = -i(visink) * 1e6
let fast_ua = sink_ua[length(sink_ua) - 1]
let fast_flat = (vecmax(sink_ua) - vecmin(sink_ua)) / fast_ua * 100
set fast_ua = "$&fast_ua"
set fast_flat = "$&fast_flat"

* Sweep it again in precise mode
echo "sweeping isink in precise mode"
alter vmode dc = $logic
dc visink 0.45 $top 5m
let sink_ua = -i(visink) * 1e6
let precise_ua = sink_ua[length(sink_ua) - 1]
let precise_flat = (vecmax(sink_ua) - vecmin(sink_ua)) / precise_ua * 100
let flat_pct = precise_flat
if $fast_flat > precise_flat
  let flat_pct = $fast_flat
end
echo "fast_ua = $fast_ua"
echo "precise_ua = $&precise_ua"
echo "fast_flat_pct = $fast_flat"
echo "precise_flat_pct = $&precise_flat"
echo "flat_pct = $&flat_pct"

* Power the bias down with the sink node near the supply
echo "powering down"
alter vmode dc = 0
alter ven dc = 0
op
let en_low_ua = -i(visink) * 1e6
echo "en_low_ua = $&en_low_ua"
.endc

.end
