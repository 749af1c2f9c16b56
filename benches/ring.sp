tdc_ring phase step and hold

.param vdd=1.2 vdig=1.2

* Supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* Reset from the control, an enable edge like TIN, then a second reset
vreset reset_drive 0 pwl(0 {vdig} 2n {vdig} 2.1n 0 100n 0 100.1n {vdig})
rreset reset_drive rst 1k
venable enable_drive 0 pwl(0 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0)
renable enable_drive en 1k

xdut en rst p0 p1 p2 p3 p4 r0 r3 vdd 0 tdc_ring

* Control inputs: the counters' second flops on R0 and R3, phase inputs on P0 to P4
xcount0 q0 qn0 r0 qn0 vdig vdig 0 sg13g2_dfrbp_1
xcount3 q3 qn3 r3 qn3 vdig vdig 0 sg13g2_dfrbp_1
xphase0 phase0 p0 vdig 0 sg13g2_inv_1
xphase1 phase1 p1 vdig 0 sg13g2_inv_1
xphase2 phase2 p2 vdig 0 sg13g2_inv_1
xphase3 phase3 p3 vdig 0 sg13g2_inv_1
xphase4 phase4 p4 vdig 0 sg13g2_inv_1

* Wire to the control, estimated at 10 fF a line
cwire0 p0 0 10f
cwire1 p1 0 10f
cwire2 p2 0 10f
cwire3 p3 0 10f
cwire4 p4 0 10f
cwire5 r0 0 10f
cwire6 r3 0 10f

.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(r0) v(r3)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
tran 10p 118n 0 20p

* Take the threshold from the supply
meas tran supply find v(vdd) at=1n
let level = supply / 2
let valid = 1

* Check the reset state 0 1 0 1 0
echo "checking the reset state"
meas tran reset0 find v(p0) at=2.9n
meas tran reset1 find v(p1) at=2.9n
meas tran reset2 find v(p2) at=2.9n
meas tran reset3 find v(p3) at=2.9n
meas tran reset4 find v(p4) at=2.9n
if reset0 > level or reset1 < level or reset2 > level or reset3 < level or reset4 > level
  echo "error: the reset state is not 0 1 0 1 0"
  let valid = 0
end

* Check that n0 rises first
meas tran first_n0 when v(xdut.n0)=$&level rise=1
meas tran first_n1 when v(xdut.n1)=$&level fall=1
if first_n0 ge first_n1
  echo "error: n1 moved before n0"
  let valid = 0
end

* Measure the P0 period over eight cycles after start-up
echo "measuring the period"
let period = -1
meas tran period trig v(p0) val=$&level rise=3 targ v(p0) val=$&level rise=11
let step_ps = period / 8 / 10 * 1e12
if period le 0
  let valid = 0
end

* Average the falling and rising stage delays over three periods
echo "measuring stage delays"
let fall_sum = 0
let rise_sum = 0
foreach k 4 5 6
  let next = $k + 1
  let fall0 = -1
  let fall1 = -1
  let fall2 = -1
  let fall3 = -1
  let fall4 = -1
  let rise0 = -1
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let rise4 = -1
  meas tran fall1 trig v(xdut.n0) val=$&level rise=$k targ v(xdut.n1) val=$&level fall=$k
  meas tran fall3 trig v(xdut.n2) val=$&level rise=$k targ v(xdut.n3) val=$&level fall=$k
  meas tran fall0 trig v(xdut.n4) val=$&level rise=$k targ v(xdut.n0) val=$&level fall=$k
  meas tran fall2 trig v(xdut.n1) val=$&level rise=$k targ v(xdut.n2) val=$&level fall=$k
  meas tran fall4 trig v(xdut.n3) val=$&level rise=$k targ v(xdut.n4) val=$&level fall=$k
  meas tran rise2 trig v(xdut.n1) val=$&level fall=$k targ v(xdut.n2) val=$&level rise=$k
  meas tran rise4 trig v(xdut.n3) val=$&level fall=$k targ v(xdut.n4) val=$&level rise=$k
  meas tran rise1 trig v(xdut.n0) val=$&level fall=$k targ v(xdut.n1) val=$&level rise=$k
  meas tran rise3 trig v(xdut.n2) val=$&level fall=$k targ v(xdut.n3) val=$&level rise=$k
  meas tran rise0 trig v(xdut.n4) val=$&level fall=$k targ v(xdut.n0) val=$&level rise=$&next
  let fall_sum = fall_sum + fall0 + fall1 + fall2 + fall3 + fall4
  let rise_sum = rise_sum + rise0 + rise1 + rise2 + rise3 + rise4
  if fall0 le 0 or fall1 le 0 or fall2 le 0 or fall3 le 0 or fall4 le 0
    let valid = 0
  end
  if rise0 le 0 or rise1 le 0 or rise2 le 0 or rise3 le 0 or rise4 le 0
    let valid = 0
  end
end
let fall_ps = fall_sum / 15 * 1e12
let rise_ps = rise_sum / 15 * 1e12

* Find the least margin from the threshold while frozen
echo "measuring the frozen state"
let hold_v = supply
foreach i 0 1 2 3 4
  meas tran frozen_v find v(p$i) at=16n
  meas tran frozen_min min v(p$i) from=16n to=99n
  meas tran frozen_max max v(p$i) from=16n to=99n
  if frozen_v > level
    let margin = frozen_min - level
  else
    let margin = level - frozen_max
  end
  if margin < hold_v
    let hold_v = margin
  end
end
let hold_mv = hold_v * 1000

* Check that each divider toggles once for each rise of its tap
echo "checking the dividers"
meas tran reset_r0 find v(r0) at=2.9n
meas tran reset_r3 find v(r3) at=2.9n
let divider_errors = 0
if reset_r0 > level or reset_r3 > level
  echo "divider check: a divider is not cleared by the reset"
  let divider_errors = divider_errors + 1
end
foreach tap 0 3
  let k = 1
  let more = 1
  while more > 0
    let tap_rise = -1
    let out_cross = -1
    meas tran tap_rise when v(p$tap)=$&level rise=$&k to=99n
    if tap_rise < 0
      let more = 0
    else
      meas tran out_cross when v(r$tap)=$&level cross=$&k to=99n
      let lag = out_cross - tap_rise
      if out_cross < 0 or lag < 0 or lag > period / 2
        echo "divider check: divider $tap, rise $&k of its tap, output crossing $&k lags by $&lag"
        let divider_errors = divider_errors + 1
      end
      let k = k + 1
    end
  end
  let rises = k - 1
  let extra = -1
  meas tran extra when v(r$tap)=$&level cross=$&k to=99n
  if extra > 0
    echo "divider check: divider $tap toggles more often than its tap rises"
    let divider_errors = divider_errors + 1
  end
  echo "divider $tap: $&rises rises of its tap"
end
meas tran second_r0 find v(r0) at=110n
meas tran second_r3 find v(r3) at=110n
if second_r0 > level or second_r3 > level
  echo "divider check: a divider is not cleared by the second reset"
  let divider_errors = divider_errors + 1
end

* Print the figures only from a clean run
if valid eq 1
  echo "step_ps = $&step_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "hold_mv = $&hold_mv"
  echo "divider_errors = $&divider_errors"
else
  echo "error: ring bench failed, no figures"
  quit 1
end
.endc

.end
