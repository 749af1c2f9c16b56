# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix.

## The DCG nfet starved the sink at 1.08 V

With an nfet alone between x and the sink, and its gate at VDD, the sink node could not rise
above about 0.4 V at 1.08 V, so the current was flat only within 4.5% at ss. DCG is now a
transmission gate (nfet 12/0.3 and pfet 20/0.3 um). The pfet's n-well sits on x and is
counted in Cx.

## Switched cascodes kicked the filtered gate line

Switching the six fast-only units by their cascode gates moved the filtered mirror gate line
by 12 mV at every MODE change. The units now run all the time and small logic switches above
fixed cascodes steer their current to the sink or to VDD, so a MODE change settles in
nanoseconds.

## A plain RC filter settled too slowly after EN

A 150 ns gate filter needs about nine time constants to settle to 0.1%, which misses the
1 us bias budget. A timer in the bias closes a pfet across the filter resistor for 0.3 to
0.4 us after EN rises. EN must then stay low for about 1 us before the next full restart, so
that the line discharges through the resistor.

## The sink fell into triode after the trip

X ran on down to VSS after the trip, the mirror left saturation, and its gate charge moved the
filtered line. A 0.1 V ramp after five 0.9 V conversions was 61 ps longer than one after 0.1 V
conversions. An nfet from VDD with its gate on the cascode line now catches the sink node near
0.3 V, which left 10 ps (0.1% of the span) at the typical corner. X stops near 0.3 V, about
100 mV below the lowest trip (ff at 1.08 V).

## Positive feedback slowed the detector

A positive-feedback pull-up on the trip inverter's output made the trip delay longer, because
the trip node then had more to swing against. It was removed. The delay at ss is 861 ps in fast
mode, 14% inside its 1 ns budget.

## A level-set latch could set twice

With START as a level on the latch's set input, x rising at the next precharge while START is
still high could set the latch again. The latch now sets on a pulse of about 0.4 ns after START
rises, and START low also resets it, which gives it a defined state at power-up.

## The whole channel ran at half speed with a tight tolerance

With reltol at 1e-4 the whole channel took 0.42 s of CPU for each simulated nanosecond, twice
the time at the default tolerance, while the ramp times moved by less than 10 ps. The
whole-channel testbenches run at the default tolerance. The vtc testbench keeps 1e-4, because
it compares ramps to a few picoseconds.

## The word logic toggled at the ring rate

The decode and the adder that form t were fed straight from the ripple counters and P0..P4,
so they toggled at up to 2 GHz during every ramp. The synthesised control drew 0.525 mW and
the whole channel 0.760 mW at the typical corner, over the 0.75 mW limit. The counts and the
phase are now masked until the window end, and the logic takes 0.352 mW, the channel
0.572 mW.

## The transfer testbench ran out of time at ff

With every testbench sharing the eight cores, the ff transfer run (fast and precise mode in
one sample) needed more than the 45 minutes that its testbench allowed, and the sign-off
stopped it. The whole-channel testbenches now allow 100 minutes a run.

## A pulse on P0 after the freeze moved the code by one period

At ff in precise mode the 0.1 V code read 10 codes low with VDDD at 1.08 V. TIN fell just as ring
stage 0 began to switch. The stage was cut part-way, its keeper took 0.35 to 0.55 ns to resolve,
and meanwhile the P0 buffer made one full pulse. Both counts, which were taken on the two edges of
P0, gained a period, so no choice between them could recover. VDDD only moved the freeze by about
3 ps against the ring. The second count is now taken on P3 rises, and the phases in which stage 0
moved last (0, 1, 5 and 6) use it. The control's test pulses P0 after every freeze in those phases.

## The step from 0 V to 0.1 V looked short at ff

The precise code moved 106 to 116 codes from 0 V to 0.1 V at ff, against about 148 expected from
the slope. The expectation was wrong. The precise slope at ff is about 119 codes for 0.1 V (four
times the fast span of 238 over 0.8 V). The remaining 3 codes are the ramp memory of a 0 V ramp
after 0.9 V conversions, and the rest was the pulse above.

## The sink current fell during each ramp

With the clamp gone and DCG opening at the trip, the current that the bias delivered still fell by
4.6% from the start of the 0.1 V ramp to the trip at tt. Three causes were found in the waveforms.
The falling ISINK pulled the cascode gate line down through the cascode overlaps by up to 60 mV
during the ramp. The steered units' drains stopped following ISINK near VDD less a threshold and
discharged into it late in the ramp. The 1 um by 2 um mirror devices left saturation near a drain
voltage of 0.35 V. The cascode line now carries 2 pF of MOS capacitance, the steering switches are
transmission gates, the mirror units are 3 um by 4 um and the cascodes 8 um by 0.5 um. The change
is 0.7% at tt and 1.3% (fast) at ss and 2.0% at ff, where the cascode's gate-source voltage falls
faster with temperature than the mirror's and the tail node rises. A 6 pF cascode line gained
only 0.15% more and delayed the start after EN, because IREF alone charges the line.

## The mirror gate filter set the noise

At the 0.1 V ramp the precise noise was 0.795 mV at ff. A breakdown of the sink's noise showed the
filter resistor's thermal noise first, then the reference device's flicker noise, then the units'
own flicker noise. The filter's 1 pF MIM capacitor became four MOS capacitors of about 1 pF each
under a 12 um resistor, and the reference and mirror devices grew to 3 um by 4 um. The precise
noise is 0.614 mV at ff.

## The logic-supply row timed the bench's own edge

The row on the logic supply read 0.129 %FS at tt and 0.188 %FS at ff, because the vtc testbench
timed each ramp from its ideal DCG source crossing half the logic supply. A 100 ps edge to 1.08 V
crosses the VDD-side buffer's threshold about 16 ps later than an edge to 1.32 V, so the ramp
looked longer. START passes through the same kind of buffer, and the ring counts TIN's high time,
which moved by 1 ps (0.011 %FS at ff, vtc run at 14:40). The row now compares TIN's high time,
and the testbench still prints the DCG-timed shift as logic_shift_dcg_pct.

## The bias layout lost its resistors on a fresh clone

The bias script reads build/layout/bias_resistors.gds, which the kit's PCell script makes, but
no make rule made it before Magic ran, so a fresh clone drew the bias without its two rppd
resistors and LVS failed. `make layout` now makes the resistors first. The 0.15 um wide timer
nfet also kept its poly contact 0.175 um from its drain contact on metal1, against the 0.18 um of
M1.b; the script moves that contact out by 60 nm for devices under 0.16 um.

## The detector's wiring pushed its delay past 1 ns

On the first drawing of the detector the trip delay at ss was 1.023 ns on the extracted layout
against 0.873 ns on the schematic. About 2 fF of wiring on each of trip and trip_b loaded the trip
inverter, which the slow ramp drives with little overdrive. Growing the trip inverter from 3 um to
a 4 um nfet and a 6 um pfet (0.3 um long) gave 0.924 ns, but with it the start-up run at tt in CI
(2026-12-22, 17:21) found the precise code still rising by 1 to 4 codes a conversion from 1.56 to
2.36 us after EN, so that drawing was taken back. Its cause was not found.

The larger part of the wiring's cost was the trip_b lane, drawn beside trip's track. Since trip_b
swings against trip, its 0.5 fF of coupling counted about twice (about 70 ps at ss). The second
stage and the latch's trip-side pull-up are now mirrored so that trip_b runs between rails, the
pull-up grows from 1.5 to 2 um and the TIN pull-down from 1.5 to 2.5 um, and the trip inverter is
unchanged. The delay at ss is 0.952 ns, the trip voltages are the same, and the start-up run at tt
reads 1.56 and 1.36 us as before.

## The sink's trip instant came from another detector

The vtc testbench took the sink current at the trip as the instant x crossed the trip voltage of
a second, lone detector. With the kit's mismatch the two detectors trip a few mV apart, and in
precise mode, where x falls at about 10 mV/ns, x of one tt sample (`make mismatch`, 16:14) crossed
the lone detector's trip voltage while DCG was already opening, which read a 65.8% change. The
testbench now takes the trip as the instant the first stage of the channel's own detector crosses
half the supply, and fails if that instant does not fall inside the ramp.

## A single cascode cannot hold the sink at ff

With the bias drawn, the sink current still changed by 2 to 6% over the 0.1 V ramp at ff and
105 C (vtc runs at 14:53). Probes of the 0.1 V conversion on the extracted bias showed three
causes. At ff and 1.08 V, ISINK ends near 0.41 V, the fast units' cascode keeps only 55 mV, and its
tail falls 51 mV. At tt and 1.32 V the cascode has 0.2 V, yet its gain of about 25 lets the tails
fall 32 mV, and the mirror, with an Early voltage near 4 V at 0.3 V, loses 1.1%. At ss and 1.08 V
the current rises instead, because the fast units' drain lags ISINK between the two halves of the
steering gate. One attempt widened the mirror units and their reference to 6 um by 4 um with a
36 um RC, which took the fast change at ff and 1.08 V from 6.3% to 2.4% on the schematic but made
tt at 1.32 V worse and the precise noise at ff 0.67 mV; it was not kept. Even with ideal cascode and
mirror gate lines, no sizing of RC, mirror, cascode or steering gate held ff at 1.32 V within 1.3%.
Holding 1% at ff needs more output resistance than one cascode gives (a gain-boosted cascode, with
a stability row of its own) or more drain voltage at the trip.

## The start-up segment was too short to confirm a late first code

Each start-up sequence gave an event 2.3 us before the next, and a first valid code counts only
once three conversions after it stay within 2 codes. In precise mode those three conversions take
0.6 us, so no first code later than about 1.7 us after EN could be confirmed, although the row
allows 2 us. At ff, with the bias drawn, the precise code settled 1.76 us after EN and the
testbench reported that it never settled (run at 17:55). The segments are now 2.7 us long.

## The power window opened while the sink was settling

The power testbench averaged conversions 9 to 12 after reset as if the bias current were within
1% there. A d_cosim run of the same sequence at tt shows ramps of 21.2 to 18.9 ns in those
conversions against 17.8 ns once settled after about 20 conversions, with about 3% more analog
supply current. The ring runs longer and the sink draws more, so the figure errs high. The window
stayed early, because every simulated nanosecond of the synthesised control costs seconds, and the
testbench said so.

Fix: the testbench now makes two runs at once. The synthesised control runs only to the end of
conversion 3, and every supply is read over conversions 2 and 3, where the sink is still starting
and the ramps run as long as the control allows, so the logic's figure bounds the ring's and the
counter's work from above. A d_cosim run of the same circuit to conversion 21 gives the change of
the analog supply from conversions 2 and 3 to the settled conversions 20 and 21, which moves the
analog figure to the settled sink (+47 uW at tt; run of 2026-12-23 at 00:36).

## Shared gating devices in the ring were taken back

To take 16 devices off every time point of a whole-channel run, the five stages of tdc_ring were
given one gating pfet, one gating nfet and one pair of keeper enables instead of one each. A fast
slice at tt (2 us, d_cosim control, merged extraction) with the shared pair twice a stage's width
took 9% less time than the same slice beside it, but read 41 to 52 codes lower. With the pair one
stage's width the codes moved by 10, the ring step at ss and -20 C grew from 82.7 to 88.6 ps, and
at ff and 105 C the ring no longer held its reset state: with the ring stopped, stage 0's input
pfet joins the shared pull-up node to n0, which its reset nfet holds low, and stages 1 and 3,
whose reset pfets hold them high, drain into the same node through their own input pfets (ring
bench, 2026-12-23 at 00:56). Sharing the keeper enables alone slowed the ring by about 7% at tt,
through the floating shared node. Per-stage gating devices keep those paths
apart. The change was taken back, and the ring keeps one gating pair and one keeper enable pair a
stage.


## Re-biasing the cascode line left one cascode short of 1%

At ff, 105 C and 1.08 V the fast units' cascode kept 50 mV at the trip against 0.165 V, while the
3 um mirror units kept 0.326 V against 0.315 V. A 20 um RC alone put both in triode (5.2%).
Mirror units of 8 um by 4 um need 0.229 V, and a 40 um RC sets their drains about 30 mV above that,
which gave 1.9% at 1.08 V and 2.1% at 1.32 V at ff. At tt and ss with 1.32 V the change rose to
1.6% and 1.15%, because the mirror keeps less margin there. In DC the bias alone changes by about
0.85% between the same ISINK levels, and the rest is the cascode line and the tails moving during
the ramp. Wider steering switches, longer cascodes, more line capacitance and longer mirror units
did no better. The precise noise at ff went from 0.630 to 0.729 mV. The sizing is kept because it
takes the worst corner from 6.8% to 2.1%, and both rows stay open.

## The wide mirror held the filter bypass on

MTN, whose gate is the reference's gate, discharged the timer far more slowly once the wider
mirror units lowered that gate from 0.465 to 0.306 V at ff. The bypass then stayed on to about
2.3 us at ff, and the precise start-up at ff did not settle by 2.725 us. MTN is now 0.6 um wide,
and in a run of the bias alone the sink settles to 0.05% by 1.69 to 1.84 us after EN.

## The model's block deck was not the channel's front end

The model's front-end deck placed the input switch, the VTC core, the bias, the detector and the
ring one by one, so it left out the 44 fF isolbox capacitor that the analog top carries on
ISINK, and it integrated the ring at the default charge tolerance. Its precise codes at ss then
sat 14 codes above the transistors at 0.1 V and 6 codes above at 0.9 V (2.59 %FS against 0.5).
The deck now instantiates spotvolt_analog and integrates at chgtol 1e-16, as the precise
transfer does, which gives 0.37 %FS in a by-hand rerun at ss.

## The ring froze after falling edges only

The ring's footer line RUN was one inverter behind its header line RUN_B, so when EN fell the
gating nfets were cut about one step after the gating pfets (92 ps later at ss). A stage that was
half way up at the header cut was pulled back by its keeper, so the ring froze almost only in the
state after a falling edge, and the converter resolved every second step. The fast-mode SNDR of
the model at ss read 38.9 dB against 40. Both lines now pass two stages after the NAND, two
inverters to RUN_B and an always-on transmission gate ahead of the RUN inverter, so the footer is
cut within a quarter step of the header at every corner.

## The model bench ran its block decks two at a time

The model bench meant to run its front-end decks four at a time, but it took four items of a list
of name and text pairs, so it ran two decks, waited, and ran the next two. Its time was the sum of
two rounds (157 and 266 s at ss), and the planted ring fault, which reruns the bench at every
corner after the rows, held CI for that long. It now takes eight items, four decks.

## The ring clocks made a clock tree of the word logic

The first flow declared the ring-rate clocks on R0, R3 and the counter stages from the start.
The clock tree builder then took every register that the counts feed for a clock sink, and
built 572 clock nets with their routing rules, and detailed routing ran 26 minutes with about
1,900 violations in its first pass. The counter stages' clocks are now created once the tree is
built for CLK, and the flow routes in 40 s with no violation.
