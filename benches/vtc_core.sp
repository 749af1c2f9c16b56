vtc_core DCG drop and charge share

* Supply and control levels
vdd vdd 0 {vdd}
vpch pch_b 0 {vdig}
vdcg dcg 0 {vdig}
vtin tin 0 {vdd}
vc2b c2b 0 0

* X swept while the sink draws 80 uA through DCG
vx x 0 {vdd - 0.05}
isink isink 0 80u
xdut x c2b pch_b dcg tin isink vdd 0 vtc_core

* Second core for the share, DCG open and X held through 1 GOhm
vc2b_ac c2b_ac 0 dc 0 ac 1
vlow low 0 0
vbias x_bias 0 {vdd - 0.25}
rbias x_ac x_bias 1g
isink_ac isink_ac 0 80u
xshare x_ac c2b_ac pch_b low low isink_ac vdd 0 vtc_core

.control
set num_threads=1

* Sweep X from 0.45 V to VDD - 0.05 V
op
let top = v(vdd) - 0.05
set top = "$&top"
echo "sweeping x from 0.45 V to $top V"
dc vx 0.45 $top 5m
let drop = v(x) - v(isink)
let drop_mv = vecmax(drop) * 1000
let sink_low = vecmin(v(isink))
let valid = drop_mv gt 0 and sink_low gt 0
set drop = "$&drop_mv"
set valid = "$&valid"

* Share of C2 on X at 1 MHz
echo "running the share at 1 MHz"
ac lin 1 1meg 1meg
let share = mag(v(x_ac))

* Print the figures only from a clean run
if $valid eq 1
  echo "dcg_drop_mv = $drop"
  echo "share = $&share"
else
  echo "error: the sink did not run through DCG, no figures"
  quit 1
end
.endc

.end
