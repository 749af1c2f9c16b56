Design review
=============

The plan of spotvolt was reviewed twice before and during the first cut, by reading the
requirements and the plan and working concrete cases by hand. This table keeps each finding,
its failing case, its severity, the fix, and the test or run that covers it. Where the part
that covers it is not built yet, the open item in ``signoff/pending`` says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The ripple count was captured when TIN fell. At the typical corner in fast mode a
       count rolling from 15 to 16 settles its bit 4 about 750 ps after the P0 edge, so the
       word read 20 to 80 codes high. d_cosim runs the counter with no delay and never shows
       it.
     - serious
     - Count and phase are captured two clock cycles after the window end, when the ring
       is frozen and the ripple has settled. The ring holds its phase until then.
     - ``make capture-run`` (results below); transfer at every corner. The logic bench on
       the flow's netlist is not built yet (``logic`` in ``signoff/pending``).
   * - R2
     - X was precharged at the trip. At ss in fast mode at 0.9 V the ramp lasts 3.5 ns,
       precharge then releases the latch reset while START is high, and a second ramp
       gives a code below the 0.1 V code.
     - serious
     - X is never precharged at the trip. The trip holds the reset-dominant latch, and the
       latch sets only on a short pulse after START rises.
     - transfer.fast_min_step_codes and precise_min_step_codes over 0 V, the 33 inputs and
       VDD, at every corner and with mismatch
   * - R3
     - The model's agreement took the worse mode, where one fast code is 0.62 to 0.78% of
       full scale.
     - serious
     - The row compares the precise transfer. The fast error is printed only.
     - transfer.model_error_pct, pending until the model is built
   * - R4
     - The flow timed the ring clock at its ff period in the slow library too.
     - serious
     - Each corner is timed with that corner's shortest ring period from the ring bench
       (350 ps at ff and -20 C, 513 ps at tt, 817 ps at ss), with the ring clock and CLK
       asynchronous.
     - flow.slack_slow_ns and slack_fast_ns, pending until the flow is built. A gate-level
       run at ss with a 500 ps ring period lost counter edges (words 20 to 150 codes low),
       while the ring's own 820 ps period at ss converted correctly.
   * - R5
     - The control had no reset, so its registers started unknown.
     - serious
     - RST_N clears the control asynchronously, is released through two flops, and starts
       the blanking count.
     - the control's own test (``make test-rtl``); transfer and startup release RST_N.
       logic.unknown_outputs is pending until the logic bench is built.
   * - R6
     - The fast window equalled the ramp limit, so 0.1 V could read 0 with OVR while span
       and step still passed.
     - moderate
     - START to TIN fall at 0 V is budgeted at 24 ns, and an input in range that gives OVR
       or no VALID counts as a step of 0.
     - vtc.ramp_zero_ns; transfer's least-step figures
   * - R7
     - The fastest ring was assumed hot, but the kit's gates are faster cold.
     - moderate
     - The ring's lower budget is 30 ps at ff and -20 C.
     - ring.step_ps at -20 and 105 C at every corner
   * - R8
     - The sink noise left out the mirror's reference, which a ratio N passes N times.
     - serious
     - An RC filter near 150 ns on the mirror gate line. The noise bench reports both modes
       and their parts.
     - noise.input_mv at every corner; noise.fast_input_mv
   * - R9
     - Budget figures disagreed (SNDR against a 0 dBFS tone, power counted twice, no line
       for the ring-rate counter, low logic area, CPU time per run).
     - moderate
     - The budgets were recomputed.
     - the budget table of the architecture; the CI time of each landing

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The enable row was measured with the bias already settled. At ss in precise mode, EN
       rising from power-down leaves the filtered gate line about 1 mV low at 1.2 us, so a
       0.1 V input reads about 9 codes off with VALID high.
     - serious
     - The startup testbench begins with EN low and the bias discharged and raises EN once in
       each mode, at 0.1 V, and reports the worse mode. The bias closes a pfet across the
       filter resistor for 0.3 to 0.4 us after EN rises, so the line settles to 0.1% in
       0.6 to 0.8 us.
     - startup.enable_us at every corner
   * - S2
     - PCH was driven from VDDD. With VDD at 1.32 V and VDDD at 1.08 V it leaks about 1 uA
       into x, 5% of the precise sink.
     - serious
     - Every control input of an analog cell passes through an inverter on VDD before any
       gate, so PCH is off at VDD whatever VDDD is. VDDD may take any value from 1.08 to
       1.32 V.
     - a transfer run at ff with VDDD at 1.08 V (below)
   * - S3
     - The sink fell into triode after the trip, disturbed the filtered gate line, and made a
       0.1 V ramp after several 0.9 V samples about 2.5% of the span short.
     - serious
     - An nfet from VDD, its gate on the cascode line, catches the sink node near 0.3 V
       after the trip, so the mirror stays saturated. X then stops near 0.3 V, below every
       trip.
     - vtc.memory_pct, a row of the project's own, held to 1%
   * - S4
     - VALID rises with the sink 0.4 to 1.1% low, so the first valid words read up to 8 codes
       low, not settled as documented.
     - moderate
     - Documents corrected, circuit unchanged.
     - None. startup times the word within 2 codes.

Review of the first cut
-----------------------

Read from the landed netlists, benches and logs, with probes of precise ramps at three corners, a
timing of a whole-channel slice, and one reader who had no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The ring outruns its counter. At ss, -20 C and VDD 1.32 V the ring period is 493 ps, P0 is
       low for 222 ps, and the first counter flop on VDDD 1.08 V needs 285 to 300 ps from clock to
       Q, so about 210 codes are lost at 0.1 V in fast mode.
     - serious
     - tdc_ring divides P0 and P3 rises by two with static toggle flip-flops on VDD, so the
       control's first flop sees one ring period high and low (divider change, below).
     - ring.divider_errors at both temperature ends of every corner (row ring_dividers);
       ``make capture-run`` at tt, at ss and -20 C with VDD 1.32 V and VDDD 1.08 V, and at ff and
       -20 C (runs below)
   * - C2
     - At ff in precise mode the 0.1 V code moved by 10 codes with VDDD at 1.08 V, and the step
       from 0 V to 0.1 V was 106 to 116 codes against about 148.
     - serious
     - The 10 codes were a pulse on P0 after the freeze (D1). The 148 was a wrong expectation,
       the slope at ff is about 119 codes for 0.1 V, and 3 codes are ramp memory. The P3 count
       removes the pulse's effect.
     - the control's test pulses P0 after every freeze in phases 0, 1, 5 and 6; ``make
       capture-run`` at ss with VDDD 1.08 V below VDD; vtc.logic_shift_pct (row logic_supply,
       0.1 %FS), which compares TIN's high time at 0.1 V with the phases at 1.08 V (runs below)
   * - C3
     - The sink clamp carried 0.68 uA near the trip at ff and 105 C in precise mode, and the ramp
       slope fell by 5.2% near its end.
     - moderate
     - DCG closes only while TIN is high, so the sink returns to the dummy at the trip and no clamp
       is needed. The bias was reworked against the droop (design failures).
     - vtc.sink_change_pct and precise_sink_change_pct (rows sink_hold_fast and
       sink_hold_precise, 1% each), vtc.memory_pct. Both rows hold at tt and ss and are missed
       at ff, worst at 1.08 V, where they stand in ``signoff/pending`` (runs below).
   * - C4
     - Noise and power were taken at mid-scale, not at the 0.1 V ramp, which is 1.38 times longer.
       The precise noise at ff was then 0.803 mV.
     - serious
     - The noise bench takes the ramps of 0.1 V and 0.9 V and prints the worse, and the power
       bench converts 0.1 V. The gate filter became 4 pF of MOS capacitance and the mirror devices
       grew, which takes the precise noise at ff to 0.614 mV (estimate from .noise).
     - noise.input_mv at every corner; power.total_mw at tt
   * - C5
     - A row was called met before its run had finished at every corner.
     - minor
     - The README's table calls a row met only from a finished run over every corner it names.
     - the README's table of results
   * - C6
     - The last fast word before a mode change was flagged invalid.
     - minor
     - A mode change in the cycle that closes a fast window keeps that word's tag.
     - the control's test, "last fast word before a mode change is valid"
   * - C7
     - The SIN, DCG and dummy nfets have their bodies on signal nodes.
     - open question
     - One sg13_lv_nmos in an isolated p-well extracts with its body as its own net in Magic,
       passes the kit's KLayout DRC with zero errors and matches in netgen, so the bodies stay.
     - ``make pwell-proof`` (layout notes)

Review of the ring-rate dividers
--------------------------------

One reader who had no part in the design read the proposal to move the first count stages into
tdc_ring and worked cases through it, with ngspice runs at tt of a ring, a toggle divider and
freezes swept across a P0 edge. The ss and ff figures of that review were worked out by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A freeze that catches stage 0 mid-switch can make a full P0 pulse 0.6 to 1.6 ns later,
       and both counts, both on P0, take it. At tt about 2.5e-4 of conversions read 10 codes
       low. The d_cosim control had the same fault.
     - moderate
     - The second count is taken on P3 rises and used in phases 0, 1, 5 and 6, where stage 0 moved
       last. P3 is far enough from P0 that the count in use never comes from the stage caught
       mid-switch.
     - the control's test with P0 pulsed after each freeze
   * - D2
     - If the clear reached only the output latch, the fall divider's master would keep the last
       count through reset.
     - minor
     - Both latches of each divider are cleared (a NAND in the master, a NOR in the slave).
     - ring bench: both dividers read 0 after the first and after a second reset
   * - D3
     - The dividers add about a third more devices to every time point of a whole-channel run.
     - minor
     - One clock buffer per divider, output from the slave's complementary node. The bias units
       are merged into fingered devices, and the whole channel integrates with the trapezoidal
       rule and a 1 ns largest step (cost, below).
     - ``make speed-run`` (runs below)
   * - D4
     - No run covers the case the change fixes, because every corner sets VDDD equal to VDD and
       d_cosim counts without delay.
     - moderate
     - ``make capture-run`` runs the synthesised control at tt, at ss and -20 C with VDD 1.32 V and
       VDDD 1.08 V, and at ff and -20 C, and checks every word against the P0 rises and the frozen
       phase of the same run.
     - ``make capture-run`` (runs below)
   * - D5
     - The flow's clocks are defined on P0, which now clocks no flop in the control.
     - minor
     - The flow, when built, clocks the counters on R0 and R3 at twice the corner's shortest ring
       period.
     - flow.slack_slow_ns and slack_fast_ns, pending until the flow is built

Cost of the whole of CI
-----------------------

Found while measuring where the time of a whole CI run goes, on the circuit of revision 8b9a754.
The runs that cover each case are recorded below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Magic extracts every unit that the layout draws for matching as a device of its own: 68
       MOSFET units in the bias (four of them dummies with every terminal on VSS), 36 in the VTC
       core. PSP evaluates each of them at every time point, so the extracted channel evaluated
       55 more devices a point than its circuit has.
     - moderate
     - ``make merged`` writes each drawn block's extraction with the units that share model,
       size, gate, body and both ends (in either order) as one device of m units, with the
       units' mean junction areas, and drops the shorted dummies (``scripts/merge_parallel.tcl``).
       The kit scales each device's threshold and mobility mismatch by 1/sqrt(m w l), so a
       merged device draws the spread of its units together. The channel's configuration
       names these netlists as the drawn blocks' extractions; signoff matches each against the
       schematic. The blocks' own configurations keep Magic's netlist.
     - ``tests/test_merge.tcl``; the slice and transfer runs below
   * - E2
     - The power testbench ran the synthesised control (3870 transistors) for 0.6 us, 26
       minutes in the last CI run, and it starts last. Its window, conversions 9 and 10, fell
       while the sink was still settling, so its analog figure was neither settled nor bounded.
     - moderate
     - Two runs at once. The synthesised control runs to the end of conversion 3 (0.25 us), and
       every supply is read over conversions 2 and 3, where the ramps run as long as the control
       allows, so the logic's figure bounds the ring and counter activity from above. A d_cosim
       run of the same circuit to conversion 21 moves the analog figure to the settled sink by
       its analog supply over conversions 20 and 21 less that over 2 and 3. The testbench fails
       if the two controls do not keep TIN high alike over conversions 2 and 3 (within 1%).
     - power at tt (run below)
   * - E3
     - The codes of a whole-channel run carry integration error at the default reltol of 1e-3:
       the same fast slice at reltol 1e-4 reads 3 to 4 codes lower at every input.
     - minor
     - None for now: at reltol 1e-4 the slice took 2.2 times as long. The steps between
       neighbouring inputs, which the monotonic rows take, changed by up to 2 codes. Rows that
       compare codes between runs (model_match, when built) must allow for it.
     - slice runs below

Review of the drawn core
------------------------

Read from the netlists, layout scripts and extractions of revision 731e47c and its clean-clone
CI run, with a probe of the sink at ff and 1.08 V, precise whole-channel slices at three
tolerances, and one reader of the drawn core who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - sink_hold_fast read 6.81% at ff, 105 C and VDD 1.08 V. At the trip of the 0.1 V ramp the
       fast units' cascode MC3 kept 50 mV against a saturation voltage of 0.165 V, while the
       3 um by 4 um mirror units kept 0.326 V against their own 0.315 V, so the tails fell 55 mV
       during the ramp. The cause was the bias point of the cascode line, not the cascode's gain.
     - serious
     - The mirror units and their reference are 8 um by 4 um (0.229 V of saturation voltage at ff
       and 105 C), and a 40 um RC sets their drains about 30 mV above it, so that at the same
       trip MC3 keeps 0.118 V and the tails fall 33 mV. MTN is 0.6 um wide, so that the filter
       bypass still ends 0.6 to 0.9 us after EN. The worst change is now 2.09% in fast mode and
       1.29% in precise mode (ff, 1.32 V). About 0.85% of it is the output conductance of one
       cascode, and the rest is the cascode line and the tails moving during the ramp, so both
       rows stay open after three attempts (design failures).
     - vtc.sink_change_pct and precise_sink_change_pct at tt, ss and ff at 1.08 and 1.32 V;
       ``make sink-probe`` at ff and ss with VDD 1.08 V (operating points below); noise at every
       corner; startup at ff (runs below)
   * - F2
     - The whole channel's precise codes carried integration error larger than the model_match
       budget. A precise slice at ss read 3293 to 3829 at the channel's reltol of 1e-3 against
       3285 to 3827 at 1e-4 and 1e-5 (8 codes, against a budget of 2.7), and at tt 16 codes
       against 3.9.
     - serious
     - The error is the ring's period. The TIN high times of the same slice agree within 3 ps
       (0.005%) between the tolerances, while the codes move by about 1% of the ring steps
       counted, and a ring alone at the channel's settings runs 6.5% slow. The charge tolerance
       of 1e-14 is larger than the few fC that a ring stage moves, so it sets the step. The
       precise decks of transfer's nominal runs integrate with chgtol 1e-16, which lies within
       1 code of a converged reference (chgtol 1e-17 and reltol 1e-5, which agree exactly) at
       tt, ss and ff, and run in four interleaved shares side by side. Fast mode, start-up and
       the mismatch samples keep the channel's own tolerance.
     - ``scripts/accuracy_run.tcl`` slices at tt, ss and ff, precise and fast (runs below);
       transfer.model_error_pct at every corner
   * - F3
     - The 80 uA of the sink crossed single TopVia1, via4 and via3 cuts at the island, single
       via1 to via3 cuts at the p-well tap, and 0.4 um metal3 and metal4 buses, about 57 Ohm
       (4.6 mV) that a capacitance-only extraction does not see, while dcg_drop read 49.18 mV at ss
       against 50.
     - moderate
     - Via arrays over the whole path, a 1 um X bus, 0.6 um drops and a 0.8 um ISINK bus, about
       13 Ohm (1.1 mV), worked out by hand beside the row in the layout notes.
     - ``signoff run signoff/vtc_core.toml`` (DRC, LVS, dcg_drop, the planted via fault); the
       resistance table of the layout notes
   * - F4
     - The isolated p-well of MDCG and MDUM forms 34 to 44 fF from ISINK to VDD with its n-well
       ring and buried layer, and no run carried it.
     - minor
     - A 44 fF capacitor beside the core in spotvolt_analog and in the vtc and noise testbenches,
       because the kit's Magic extraction rules hold no isolbox device, so neither the extraction
       nor LVS can carry it in the schematic.
     - vtc and noise at tt, ss and ff; transfer, startup and power through spotvolt_analog
   * - F5
     - Wiring skews C2/(C1+C2) by -0.31% (x to VDD 15.2 fF, x to c2b 9.0 fF extracted).
     - minor
     - None yet: a gain error only, which the ramp correction removes. A VSS shield between the
       x bus and the bottom plates goes in when the core is next drawn.
     - model.gain_error_before_pct and gain_error_after_pct
   * - F6
     - The bias box of 6076 um2 at 731e47c (6454 um2 after F1) held about 1155 um2 of devices,
       because every row is as wide as the mirror row.
     - moderate (area)
     - None in this release: area is reported, not bound. A packed floorplan near 2000 um2 goes
       in when the bias is next drawn.
     - bias.area_um2 (row area_bias)
   * - F7
     - signoff labels every channel figure "schematic", because input_switch and tdc_ring are
       still schematics in the same netlist.
     - note
     - The README and the datasheet say which blocks each figure simulates as extracted.
     - the README's table of results

Findings of the model
---------------------

Found while holding the real-number model to the transistor codes of transfer, with by-hand
runs of the model's block decks beside one transfer run at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - transfer.model_error_pct read 2.59 %FS at ss (model 14 codes above the transistors at
       0.1 V in precise mode, 6 at 0.9 V), against 0.5. The model's front-end deck placed the
       blocks one by one and so left out the 44 fF isolbox capacitor of the analog top (F4), and
       it integrated the ring at the default charge tolerance, which lengthens its step by about
       1% (F2).
     - serious
     - The front-end deck instantiates spotvolt_analog itself and integrates with chgtol 1e-16,
       as the precise transfer does. A by-hand rerun of the precise block deck beside the same
       transfer run reads 0.37 %FS (runs below).
     - transfer.model_error_pct at tt, ss and ff
   * - M2
     - model.fast_sndr_db read 38.9 dB at ss against 40, limited by quantisation, and every
       precise code of the model bench's ramp was odd. When EN of tdc_ring fell, the header line
       RUN_B was cut 106 ps after it and the footer line RUN, one inverter later, 198 ps after it
       (ss). A stage caught rising at the header cut was pulled back by its keeper, so the ring
       froze almost only after a falling edge and every second step was lost.
     - serious
     - Both lines pass two stages after the NAND: two inverters to RUN_B, and an always-on
       transmission gate ahead of the RUN inverter. The footer is now cut 2 to 13 ps after the
       header at every corner, within a quarter step, and the ring holds both kinds of state for
       about a step each (runs below).
     - model.fast_sndr_db at tt, ss and ff; ring at every corner; the planted ring pull-up fault

Review of the logic, the flow and the cost of CI
------------------------------------------------

Found while building the control's testbench and its OpenROAD flow, and while measuring where
the CPU time of a whole CI run goes, with by-hand runs of the model bench at ss and ff, one
transfer run at ff and whole-channel slices at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The model bench ran its block decks two at a time, because it took four items of a list of
       name and text pairs, so its time was the sum of two rounds (157 and 266 s at ss). The
       planted ring fault reruns that bench at every corner after the rows, where nothing else
       runs beside it.
     - moderate
     - Four decks at a time (eight items). The bench at ff now takes 324 s for its four front-end
       decks together.
     - the model bench's log, "took" lines
   * - K2
     - Each share of the precise transfer repeats the eight blanked conversions ahead of the first
       word, so four shares cost about 17% more CPU time than one.
     - moderate
     - None kept. With two shares a share at ff takes 2409 to 2448 s of CPU, and in the CI run of
       482b3bd the two ran alone on the 8 cores for the last part of the channel's sign-off, so the
       precise transfer is back at four shares.
     - transfer at ff (runs below)
   * - K3
     - The model bench's block runs integrated at chgtol 1e-16, as transfer's do, and so cost about
       twice as much, although its rows read SNDR after correction, which a 1% longer ring step does
       not move.
     - moderate
     - None kept. At reltol 1e-4 and the default charge tolerance the model bench's SNDR moved by
       0.64 dB at most at ss and ff by hand (runs below), but the CI run of 482b3bd read a fast SNDR
       of 40.71 dB at tt against 45.81 dB at chgtol 1e-16, so every block run keeps chgtol 1e-16.
     - model.precise_sndr_db and model.fast_sndr_db at tt, ss and ff
   * - K4
     - The whole channel's time goes to device evaluation: on a tt precise slice ngspice spent
       249 of 273 s loading the matrix, with 4.9 Newton iterations a point and 22% of the points
       rejected. KLU took the same time as the sparse solver (323 and 324 s), reltol 2e-3 took
       1.28 times less, and chgtol 1e-13 stopped with a time step too small.
     - moderate
     - None in this cut. The CI time stays an open item (``speed``) with the cost of each bench.
     - the open item ``speed``
   * - K5
     - The precise decks of transfer's nominal runs carry the largest share of CI's CPU time, and
       nearly all of it goes to the running ring: on a tt precise slice at chgtol 1e-16, 88% of
       the written time points fall while TIN is high, 223 a ns (11 a ring step), against 48 a ns
       at the channel's own tolerance, and an idle conversion takes about 35 points a clock cycle,
       14 of them after each clock edge's breakpoints.
     - moderate
     - None kept. chgtol 3e-16 takes 18 to 21% less CPU time and reads the codes of chgtol 1e-17
       within 1 code at tt and ss, but 2 codes high at ff, against the 1.6 codes that a third of
       the budget allows there. chgtol 1e-15 takes 26% less and reads 2 codes high at tt. Gear
       takes 55% more points at the own tolerance and reads up to 5 codes further off than the
       trapezoidal rule, and gear at chgtol 1e-16 takes 27% more CPU time than the trapezoidal rule
       there and reads 2 codes high; a maximum order of 3 for gear gives the same time points as
       order 2.
     - accuracy slices at tt, ss and ff (runs below)
   * - K6
     - The model's block runs (gear, reltol 1e-4, chgtol 1e-16, 200 ps largest step) cost about
       as much as the precise transfer at their corner: 2253 s of CPU for the model bench's four
       front-end decks at tt, with 2250 time points a clock cycle while the ring runs (18 a ring
       step) and 31 a cycle elsewhere, set by the 200 ps step.
     - moderate
     - None in this cut. The block runs set the model's ring step, which model_match holds to the
       transistors within a fraction of a code per hundred steps, and a ring integrated alone
       carries a larger error at a given tolerance than inside the channel (F2), so they keep
       their settings.
     - the model bench at tt (runs below)
   * - L1
     - 0 V and VDD convert in range with VALID and without OVR (at tt about 2600 and 3770 in
       precise mode, 3710 and 4007 in fast mode), so the clamping and OVR of the plan's sixth risk
       are reached only by inputs further out or a faster ring.
     - moderate
     - None in the circuit. The testbench reaches OVR with 1.8 V (x starts below the trip, 4095)
       and -0.6 V (TIN high at the window end, 0), and the clamp with a ring at 0.5 and 0.4 of its
       step, where 4096 and 5410 steps give 0 with OVR and never a wrapped count.
     - logic.failures
   * - L2
     - With the ring-rate clocks declared from the start of the flow, the clock tree builder took
       the word logic for clock tree (572 clock nets), and detailed routing ran 26 minutes with
       about 1,900 violations in its first pass.
     - serious
     - The clocks of the counter stages are created once the tree is built, which is then built for
       CLK alone. The flow routes in 40 s with no violation.
     - flow.route_violations
   * - L3
     - The first counter stage's own loop has 14 ps of setup slack at the slow library with the ss
       ring at 1.32 V, because R0 and the inverted count nets are both clock and data, and the
       resizer does not touch clock paths.
     - moderate
     - None beyond the buffers that placement adds. The row is met. At the slow delays the routed
       netlist loses counts with the ff ring (37 ps), so the logic bench drives it with the ss ring's
       step, the period at which the flow times that library.
     - flow.slack_slow_ns; logic.failures on the netlist with the slow delays
   * - L4
     - Icarus annotates the routed netlist's SDF only with -gspecify and -ginterconnect and an
       explicit -Tmax or -Tmin, reads an escaped dot in a cell name as a hierarchy divider, runs no
       timing check, and showed no effect of an interconnect delay in a small test.
     - moderate
     - The bench copies the netlist and both SDFs with those dots turned into underscores and
       fails on any SDF error left. The gate-level runs hold the cells' delays, not their setup and
       hold checks, which the flow's timing covers.
     - logic.failures; flow.slack_slow_ns and flow.slack_fast_ns

Runs recorded here
------------------

Logic supply below the analog supply (S2)
    ``signoff sim signoff/spotvolt.toml transfer --corner ff --at vdig=1.08 --samples 0``,
    schematic, d_cosim control, against the ff run of ``signoff run`` with VDDD at 1.32 V.
    VDD is 1.32 V in both. The fast span is 238 codes and the least steps are 6 (fast) and 28
    (precise) in both. Of the 70 codes, 60 are equal, nine differ by one code, and the precise
    code at 0.1 V differs by 10 codes (2145 at VDDD 1.08 V against 2155 at 1.32 V), which is 1%
    of the precise span. The step from 0 V to 0.1 V in precise mode at ff is also short in both
    runs (106 and 116 codes against about 148 from the slope), so the top of the precise ramp
    at ff is not understood yet. The case stays open as ``case_logic_supply`` in
    ``signoff/pending``.

Capture timing (R1)
    ``make capture-run`` at tt, schematic, fast mode, conversions 6 to 9 after RST_N (the bias
    is not fully settled there, but both runs see the same bias). The same analog blocks run
    once with the d_cosim control and once with the synthesised netlist on the kit's
    transistor-level cells. Each pair of inputs lies either side of a carry into bit 4 and
    into bit 5 of the ring count.

    ========  ========  ======  ==========
    input V   d_cosim   gates   difference
    ========  ========  ======  ==========
    0.820     3937      3947    10
    0.850     3949      3957    8
    0.145     3783      3802    19
    0.175     3787      3806    19
    ========  ========  ======  ==========

    The gate-level codes are 8 to 19 codes higher, which is 0.4 to 0.95 ns less ramp time.
    Part of it can be the different START and DCG edges of real gates, which the d_cosim
    bridges do not have, but the pair near the carry into bit 5 is about one ring period
    (10 codes) further off than the pair near bit 4. The counter that the ring outran (C1) was
    the cause; the runs below, on the circuit with the dividers, close the case.

Capture timing with the ring-rate dividers (C1, D4)
    ``make capture-run`` on the circuit with the dividers, synthesised control, conversions 6 to
    13 after RST_N, eight inputs from 0.1 to 0.9 V, at tt, at ss and -20 C with VDD 1.32 V and
    VDDD 1.08 V, and at ff and -20 C (97 minutes of wall time for the three corners at once).
    The decode then counted P0 rises from START to TIN's fall through VDD/2. Six of the 20 words
    without OVR read one ring period (10 codes) low against that decode, in phases 1, 2 and 4,
    and none read high: the lost codes of the first cut were gone.

    The script now also prints, for each word, the P0 and P3 rises and the R0 and R3 edges up
    to the capture. The tt run of 2026-12-22 at 14:30 (34 minutes of wall time) showed the cause
    at 0.7 V: 20 P0 rises up to TIN's fall, 21 up to the capture, and 21 R0 edges. The ring stops
    a few tens of ps after TIN crosses VDD/2, so an edge already under way completes after the
    crossing, and the frozen phase (4) already includes it. The control counted what the ring did;
    the decode mixed two instants. The decode now counts P0 rises up to the instant at which it
    reads the frozen phase, and prints the rises up to TIN's fall beside them. Decoded again, the
    tt run reads 0 misses in 7 words without OVR (the 0.1 V word is OVR, as the bias is not
    settled six conversions after RST_N). The ff_cold run (15:11, 51 minutes) reads 0 misses in 7
    words without OVR, four of which had a P0 edge after TIN's crossing. The ss_cold_high run of
    15:11 stopped at 422.6 ns with 'Timestep too small' on CLK; run again from 15:38 with
    reltol=1e-4 (110 minutes, under load), it reads 0 misses in 6 words without OVR (0.1 and
    0.2 V end at STOP, as the bias is not settled there). The ff_cold and ss_cold_high runs had the
    detector with the wider trip inverter that was later taken back (design failures); the
    detector does not take part in the count.

Capture timing on the routed control (L3, L4)
    ``make capture-run`` with the control as the flow's routed netlist (597 cells with the clock
    tree and its five dummy loads, converted by ``scripts/verilog_to_spice.tcl``) on the kit's
    transistor-level cells, fast mode, conversions 6 to 13 after RST_N, eight inputs from 0.1 to
    0.9 V, every block from its schematic, gear, on 2026-12-24. A first run of the three corners
    at once from 00:37 was stopped by mistake at 01:06, before it ended. At ss and -20 C with
    VDD 1.32 V and VDDD 1.08 V, the script's deck was run by hand from 00:56 at the default
    tolerance instead of the script's reltol=1e-4 (3572 s of transient analysis, no time step too
    small) and decoded with ``-decode``: 0 misses in 6 words without OVR, registered 3664, 3705,
    3777, 3841, 3887 and 3903 at 0.25 to 0.9 V, each equal to the decode of the P0 rises and the
    frozen phase; 0.1 and 0.2 V end at STOP, as the bias is not settled six conversions after
    RST_N. tt ran alone from 01:06 (3602 s of transient analysis): 0 misses in 7 words without
    OVR, registered 3707, 3749, 3780, 3841, 3896, 3935 and 3949 at 0.2 to 0.9 V; 0.1 V is OVR, as
    on the synthesised netlist. ff and -20 C was not run on the routed netlist.

Logic supply below the analog supply (C2)
    ``signoff sim signoff/spotvolt.toml vtc`` at tt, ss and ff (2026-12-22, 17:42, extracted VTC
    core, bias and detector). With the 0.1 V ramp timed from the ideal DCG source crossing half
    the logic supply, the shift with the phases at 1.08 V reads 0.110 to 0.130 %FS at tt and 0.143
    to 0.188 %FS at ff. Timed as the ring counts it, from TIN rise to TIN fall, it reads at most
    0.020 %FS at tt, 0 at ss (where VDDD is already 1.08 V) and 0.011 %FS at ff. The row compares
    TIN's high time, and the testbench prints the DCG-timed shift beside it as
    logic_shift_dcg_pct.

Cost of a whole-channel slice (D3)
    ``make speed-run`` converts five inputs in fast mode from conversion 12 at tt, with the
    d_cosim control, once on revision 15e38b3 with gear and a 50 ps largest step, and once on the
    working tree with the trapezoidal rule, the merged bias units and the channel's largest step,
    both at once under the same load. It compares ngspice's transient analysis time, which is
    wall-clock time, so the two runs must share the same load. With a 200 ps step the time per
    simulated ns fell from 0.591 to 0.345 s (42% less) under a heavy load. The run of 2026-12-22
    at 21:08, with a 1 ns step and the machine lightly loaded, reads 0.2625 and 0.1528 s (42%
    less), short of the half asked. The codes of the two differ by up to 2 codes against the
    1 code asked, at 0.7 and 0.9 V, where the two revisions also differ in their circuits. Both
    stand in ``speed`` in ``signoff/pending``.

Integration settings of a whole-channel run (D3)
    The same slice on the working tree, eight settings at once on 2026-12-22 from 20:26 (one
    ngspice each, schematic blocks, tt). Against the trapezoidal rule with reltol 1e-3 and a
    200 ps largest step (143 s, 27,917 time points), KLU, trtol 10 or 3, vntol 1e-5 and
    abstol 1e-10 change neither the time points nor the codes. A 1 ns largest step takes 6% fewer
    time points with the same codes, and a precise-mode slice (0.1, 0.5 and 0.9 V) 10% fewer,
    also with the same codes. reltol 2e-3 takes 29% fewer points but moves the codes by up to 6,
    and reltol 1.5e-3 by up to 3. Gear of order 2 takes 45% more points. A clock without corners
    (a tanh of a sine) saves 8% of the points but leaves the clock edge unresolved, and cutting
    the ring phases off d_cosim saves none, so the events of the bridges do not set the cost. The
    channel now integrates with a 1 ns largest step. In fast mode a ring edge takes about three
    time points, and an idle clock period about 30 with the 1 ns step.

Merged units of the drawn blocks (E1, E3)
    A 2 us fast-mode slice of the transfer deck at tt (d_cosim control, the extracted blocks of
    the CI run of 41d126b, 0 V then the first twelve inputs), once with Magic's netlists and once
    with the merged ones, both at once on 2026-12-23 from 00:13: 345 s and 53,478 time points
    against 278 s and 54,271 (19% less time), codes within 2. The same pair at reltol 1e-4 (from
    00:22, 2.2 times as long) agrees within 1 code at every input, so the 2 codes are
    integration error, not a change of circuit; at reltol 1e-4 the codes lie 2 to 4 codes below
    those at 1e-3 (E3). The whole transfer bench at tt on the merged netlists (``signoff sim``,
    2026-12-23 from 00:24, with five to seven ngspice runs on the 8 cores) read every code of
    both modes within 1 code of the CI run of 41d126b, with the same spans and least steps within
    1 code; its fast deck took 396 s for 78,994 time points and its precise deck 998 s for
    188,206.

Power in two runs (E2)
    ``signoff sim signoff/spotvolt.toml power --corner tt`` on 2026-12-23 from 00:25: the
    synthesised-control run took 608 s of transient analysis for 4,090 time points (0.25 us), the
    d_cosim run 212 s, 627 s for the job. TIN was high for 49.2% of conversions 2 and 3 in both
    runs and for 37.0% of the settled conversions 20 and 21. Analog 0.3236 mW (of which +0.047 mW
    moves it to the settled sink), logic 0.3589 mW, total 0.6826 mW against 0.6733 mW with the
    former window (conversions 9 and 10, which ran 26 minutes in CI). The logic reads higher
    because its ring runs longer in conversions 2 and 3.

Integration error of the whole channel (F2)
    ``tclsh scripts/accuracy_run.tcl CORNER MODE SETTINGS`` converts 0.1, 0.3, 0.5, 0.7 and 0.9 V
    from conversion 8 (precise) or 24 (fast) after RST_N, with the d_cosim control, the merged
    extractions of the drawn blocks of revision 731e47c and the schematics of input_switch and
    tdc_ring, one ngspice for each setting, all at once, on 2026-12-23 from 06:27 with five to
    eleven ngspice runs on the 8 cores. Each setting adds .option settings to the channel's own
    (trapezoidal rule, reltol 1e-3, 1 ns largest step). Codes, then ngspice's transient analysis
    time (wall-clock) and time points:

    ==========================  =======  ==================================  ======  =======
    corner, mode                setting  codes at 0.1, 0.3, 0.5, 0.7, 0.9 V  time s  points
    ==========================  =======  ==================================  ======  =======
    ss, -20 C, 1.08 V, precise  own      3293 3428 3562 3695 3829            198     36,594
    ss, precise                 c16      3285 3421 3557 3691 3827            576     153,543
    tt, 27 C, 1.2 V, precise    c16      2702 2897 3093 3289 3485            848     238,227
    tt, precise                 c17      2701 2897 3093 3289 3485            1269    371,577
    tt, precise                 r5       2701 2897 3093 3289 3485            1261    327,586
    ff, 105 C, 1.32 V, precise  c16      2059 2304 2549 2793 3039            1343    338,162
    ff, precise                 c17      2059 2303 2549 2793 3039            1948    477,222
    ff, precise                 r5       2059 2303 2549 2793 3039            2245    484,872
    tt, fast                    own      3743 3791 3839 3889 3937            295     39,089
    tt, fast                    c16      3739 3787 3837 3885 3935            812     154,856
    tt, fast                    c17      3738 3787 3837 3885 3935            1134    240,595
    ==========================  =======  ==================================  ======  =======

    c16 and c17 set chgtol to 1e-16 and 1e-17, r5 sets reltol to 1e-5. At ss the reference is the
    slice of the review at reltol 1e-4 and 1e-5 (3285 3421 3557 or 3556 3691 3827), which the c16
    codes match. At tt and ff, c17 and r5 agree exactly, and c16 lies within 1 code of them. The
    channel's own tolerance reads 8 codes high at ss and 16 to 18 codes high at tt in precise mode,
    and 2 to 5 codes high in fast mode. The TIN high time of each conversion, measured in the
    same runs, agrees within 3 ps between the settings at every corner (66.4387 against 66.4417
    ns at 0.1 V at ss, 75.6963 against 75.6967 ns at ff), so the ramp and the trip are integrated
    well at every setting and the error is the ring's. A ring alone (tdc_ring with the control's
    inputs and a 100 ns TIN pulse, written by hand and not kept) reads a step of 54.63 ps at tt
    with the channel's own settings, 51.61 ps at reltol 1e-4, 51.42 ps at chgtol 1e-16, 51.36 ps
    at reltol 1e-5 and 51.32 ps at reltol 1e-6 with a 2 ps largest step; alone, it has fewer
    events around it to hold the step down than in the channel. KLU took the same time and
    points as the sparse solver on the ss c16 slice (634 s each, side by side from 07:22).

    c16 costs 2.8 to 3.1 times the channel's own tolerance. The precise decks of transfer's
    nominal runs now integrate with it, in four interleaved shares of the inputs that run side by
    side, and the blanked conversions ahead of the first word convert the supply, whose ramps are
    the shortest, so that the ring idles there. In fast mode the channel's own tolerance moves the
    fast span by 2 codes of 194 and a step of 48 codes by up to 2 (at tt). It moves a least step of
    4 to 30 codes by about 1% of it, which rounding can show as 1 code, so fast mode, the mismatch
    samples, start-up and power keep it.
    Start-up compares codes within one run, and its figures were not rerun at c16.

Time of the whole of CI
    ``bash .ci/run`` on a clean clone of revision 235897d with an empty HOME, started on
    2026-12-23 at 01:32, passed in 2305 s (38.4 minutes; 280 minutes of user CPU time and 2 of
    system time, read by ``time``). The revision before, 41d126b, took 3440 s on 2026-12-22. The
    channel's sign-off took 2263 s of it. ``signoff run`` queues one job for each bench, corner and
    sample in the order of the specification's rows, so transfer comes first and start-up and
    power last, and ``make test`` now gives it two jobs more than cores: the extra slots clear
    the short vtc, noise and ring jobs within 12 minutes, and start-up then starts beside
    transfer. Transient analysis time of each deck (wall-clock, with 13 to 17 ngspice runs on
    the 8 cores for the first half hour), in seconds, fast and precise decks of transfer: 651
    and 1318 (ss), 964 and 1903 (tt), 1207 and 2259 (ff), 944 to 1009 and 1863 to 1989 for the
    four mismatch samples; the two start-up decks: 1003 and 988 (ss), 1298 and 1294 (tt), 1522
    and 1516 (ff); power: 816 (synthesised control) and 391 (d_cosim). The jobs ended, counted
    from the start of the channel's sign-off: transfer 22 (ss), 31 to 33 (tt and samples) and
    38 minutes (ff), start-up 29 (ss), 34 (tt) and 37 minutes (ff), power 36 minutes. Against
    the run of 41d126b this comes from the merged units (E1), the power testbench (E2), start-up
    sequences 0.25 us shorter (EN 100 ns earlier, and four clock cycles to spare after the three
    confirming conversions instead of 0.1 us) and the two extra jobs. The 45 minutes asked are
    met, the 30 aimed at are not.

Model against the transistors (M1)
    ``signoff sim signoff/spotvolt.toml transfer --corner ss --samples 0 -j 5`` on 2026-12-23
    at 09:00, the merged extractions of the drawn blocks and the schematics of input_switch and tdc_ring,
    with the model's block decks beside it. Model codes less transistor codes, precise mode, at
    0.1, 0.3, 0.5, 0.7 and 0.9 V, and model_error_pct:

    ==========================================================  ==============  =========
    model's block decks                                         model - trans.  error %FS
    ==========================================================  ==============  =========
    blocks placed one by one, gear, reltol 1e-4                 14 10 10 9 6    2.59
    spotvolt_analog (isolbox capacitor), same                   10 7 6 5 3      1.85
    spotvolt_analog, and chgtol 1e-16, by hand                  2 0 0 1 0       0.37
    spotvolt_analog, trapezoidal, reltol 1e-3, chgtol 1e-16     4 2 2 1 1       0.74
    ==========================================================  ==============  =========

    The first run's error was an offset of about 7 codes with a part that grew with the ramp's
    length, which pointed at the start of x and the ring. The isolbox capacitor moved the
    precise lag from 1.56 to 1.88 ns, and the charge tolerance shortened the mean ring step of
    the precise block deck from 82.65 to 81.79 ps. The fast codes of transfer keep the channel's
    own tolerance, and a model whose fast block deck had the default charge tolerance lay within
    2 codes of them. The precise block deck takes 272 s of transient analysis at chgtol 1e-16
    against 136 s before. The first row comes from a run of the same bench with its mismatch
    samples earlier that day. The by-hand rows rerun only the precise block deck of the second
    run, and compare the model that it gives with that run's transistor codes. With both
    changes in the bench, ``signoff sim ... transfer --samples 0`` read model_error_pct 0.2066 at
    ff (09:30) and 0.2564 at tt (10:21), and fast_model_error_pct 2.92 and 2.06, because the fast
    transfer decks keep the channel's own tolerance (F2). These runs came before the ring change
    of M2.

Freeze of the ring (M2)
    A by-hand sweep, not kept, of 88 (ss, tt) or 96 (ff) copies of the tdc_ring schematic, reset and
    started together with the ring bench's loads, with EN of each copy falling one eighth of a step
    after the one before (10, 6 and 4 ps), reads each copy's frozen state and the times after EN's
    fall at which RUN_B rises and RUN falls through VDD/2. One ngspice ran each corner on 2026-12-23
    between 08:40 and 10:26, 20 to 40 minutes of one core each. Hold is the mean
    time over which a state is held, after a rising and after a falling edge:

    ============  ======  ================  ================  ===================
    corner        step    cut before, ps    cut after, ps     hold after, ps
    ============  ======  ================  ================  ===================
    ss, -20 C     81.7    106 and 198       188 and 201       20/142 to 78/86
    tt, 27 C      51.4    77 and 136        126 and 133       11/93 to 48/54
    ff, 105 C     37.3    58 and 100        92 and 95         7/67 to 32/42
    ff, -20 C     34.8    59 and 98         91 and 94         7/62 to 30/39
    ============  ======  ================  ================  ===================

    The cut columns give the header and then the footer. ``signoff sim signoff/spotvolt.toml
    ring`` at ss and at ff after the change read steps of 82.66 ps (ss, -20 C) and 36.35 ps
    (ff, -20 C) and no lost divider edges, so the step did not move. ``signoff sim
    signoff/spotvolt.toml model`` read precise and fast SNDR of 48.27 and 37.75 dB at ss before
    the change (09:10) and 51.64 and 43.42 dB after it (10:37), and 50.80 and 46.72 dB at ff after
    it (10:53). The same run at ss on a copy with the planted ring pull-up fault read 40.99 and
    29.18 dB. The stage-2 pull-up that the fault lengthens doubles the precise block deck's mean
    step (153.9 ps), so the fault is caught by both SNDR rows.


Sink at the trip (F1)
    ``make sink-probe`` at ff, 105 C and at ss, -20 C, with VDD 1.08 V and the extracted core,
    bias and detector of this revision with the isolbox capacitor, on 2026-12-23 at 11:40, prints
    every sink path device at the trip of the 0.1 V ramp. Vds against Vdsat in volts, with the
    probe of revision 731e47c in the fast column before the change:

    ===============================  ==================  ==============  ==============
    device, corner                   fast, before        fast, after     precise, after
    ===============================  ==================  ==============  ==============
    MC3 (fast cascode), ff           0.050 / 0.165       0.118 / 0.157   0.343 / 0.153
    MB3 (fast mirror unit), ff       0.326 / 0.315       0.255 / 0.229   0.271 / 0.229
    MC1 (precise cascode), ff                            0.140 / 0.156   0.156 / 0.156
    MB1 (precise mirror unit), ff                        0.257 / 0.229   0.260 / 0.229
    MC3, ss                                              0.153 / 0.109
    MB3, ss                                              0.227 / 0.162
    ===============================  ==================  ==============  ==============

    The change of the sink current from a tenth into the ramp to the trip reads 1.93% (fast) and
    1.20% (precise) at ff, and -0.95% and 0.93% at ss. Every mirror unit keeps its saturation
    voltage with 26 mV or more to spare at ff and 65 mV at ss, and the fast cascode at ff is left
    39 mV short of its own at the trip, where it still sets about 0.85% of the change.

Time of the whole of CI with accurate codes and the model
    ``bash .ci/run`` on a clean clone of revision 4672a8f with an empty HOME, started on
    2026-12-23 at 11:22, passed in 5232 s (87.2 minutes; 601 minutes of user CPU time, read by
    ``time``), against 2305 s on 235897d. The bias, detector and vtc_core configurations end
    SIGNOFF PASS and the channel's SIGNOFF OPEN. Transient analysis time summed over each job's
    decks (wall-clock, with 20 to 26 ngspice runs on the 8 cores for most of the run), in
    seconds: transfer 18305 (tt), 14040 (ss) and 21584 (ff) for the nominal runs with their model
    block runs, 4727 to 5100 for each mismatch sample; start-up 4542, 3327 and 5143; model 2479,
    1710 and 1875; power 1699. The faults took 844 s after the rows. Transfer takes about three
    quarters of the time, so the 45 minutes asked, and the 60 allowed for accurate codes, are
    not met.

Integration of the precise decks (K5)
    Five-input precise slices as ``scripts/accuracy_run.tcl CORNER precise SETTINGS`` runs them
    (0.1 to 0.9 V from conversion 8, d_cosim control, the merged extractions of the drawn blocks
    of revision 870fb7b and the schematics of input_switch and tdc_ring), from a by-hand copy of
    that script that also wrote TIN at every time point and took a method among the settings,
    the two additions that the script now has. They ran on 2026-12-23 from 21:46 (tt) and 22:13
    (ss and ff), seven to ten ngspice runs on the 8 cores. CPU time from each run's ``times``,
    time points, and Newton iterations a point:

    =================  ========  ==================================  =====  =======  =====
    corner             setting   codes at 0.1, 0.3, 0.5, 0.7, 0.9 V  CPU s  points   it/pt
    =================  ========  ==================================  =====  =======  =====
    tt, 27 C, 1.2 V    own       2710 2903 3095 3288 3481            375    57,593   4.88
    tt                 c15       2695 2890 3084 3279 3474            765    153,332  3.72
    tt                 c3        2694 2889 3083 3278 3473            841    176,950  3.48
    tt                 c16       2694 2888 3083 3278 3473            1031   235,649  3.23
    tt                 c17       2693 2888 3083 3278 3473            1488   366,797  3.01
    tt                 gear      2715 2907 3099 3291 3483            512    89,202   4.27
    tt                 gear c16  2695 2889 3084 3279 3474            1306   321,261  3.04
    ss, -20 C, 1.08 V  c3        3284 3419 3554 3689 3824            514    112,423  3.40
    ss                 c16       3284 3419 3554 3689 3824            648    151,548  3.19
    ss                 c17       3284 3419 3554 3689 3824            848    210,785  3.00
    ff, 105 C, 1.32 V  c3        2052 2294 2536 2777 3020            1194   258,759  3.45
    ff                 c16       2051 2293 2535 2777 3019            1410   329,529  3.19
    ff                 c17       2051 2292 2534 2776 3019            1863   466,097  3.00
    =================  ========  ==================================  =====  =======  =====

    c15, c3, c16 and c17 set chgtol to 1e-15, 3e-16, 1e-16 and 1e-17 on the trapezoidal rule;
    gear replaces it. CPU time follows the Newton iterations (1.33 to 1.37 ms each at tt at every
    setting), not the time points. c16 and c17 agree within 1 code at every corner, so c17 is the
    reference. Gear with a maximum order of 3 took the same 89,202 points as gear. Of the tt
    runs' written points, 71% fall while TIN is high at the own tolerance (48 a ns of TIN high
    time) and 88% at c16 (223 a ns); between ramps the run takes about 35 points a clock cycle,
    most of them in the ten or so steps that follow each breakpoint of the clock's edges.

Model bench at tt (K6)
    ``signoff sim signoff/spotvolt.toml model --corner tt --samples 0 -j 4`` on 2026-12-23 from
    22:12, beside six to nine other ngspice runs: precise 553 s of CPU and 120,398 time points,
    fast 557 s and 118,546, 1.08 V 411 s and 89,522, 1.32 V 732 s and 160,501; SNDR after
    correction 51.669 dB (precise) and 45.812 dB (fast), as in the CI run of 482b3bd at tt. In
    the precise deck's written points, a conversion whose ring is held takes about 1,790 points
    (31 a clock cycle, the 200 ps largest step), and one that measures the ring 13,000 to 19,000.

Time of the whole of CI on revision ada62fe
    ``bash .ci/run`` on a clean clone of revision ada62fe with an empty HOME, started on
    2026-12-23 at 22:48, passed in 6376 s (106 minutes; 793 minutes of user CPU time and 5 of
    system time, read by ``time``), against 5463 s and 625 minutes on 482b3bd with the same
    benches and integration settings. The rows took 5615 s and the three planted faults, all
    caught, 631 s after them (398 s on 482b3bd). bias, detector and vtc_core end SIGNOFF PASS,
    the channel SIGNOFF OPEN with 25 of 27 items, every figure as on 482b3bd. CPU time of the
    whole-channel ngspice runs, from their ``times``, in minutes: transfer's precise shares 89
    (tt), 62 (ss) and 115 (ff); its fast decks 27 and its model block runs 68 at the three
    corners together; the four mismatch samples 125; start-up 37 (tt), 25 (ss) and 46 (ff);
    the model bench 38 (tt), 25 (ss) and 29 (ff); power 17; 703 in all. The same deck costs
    more CPU time here than on a lightly loaded machine: a precise share at ff read 1661 to 1768 s
    against 2409 to 2448 s for a share of twice the inputs by hand, and a mismatch sample's
    precise deck 1307 to 1431 s against about 1150 s estimated from the slices of K5 at eight
    runs on the 8 cores; a share of twice the inputs does about 1.7 times the work, so the CI
    shares cost about a fifth more for it. The load average read 20 to 32 for the first 80
    minutes. The vtc, noise and ring decks, which the sign-off tool runs itself, were not timed
    one by one.

Cost of CI by bench
    CPU time of each ngspice run, read from its subshell's ``times`` (a loaded machine does not
    stretch it), on 2026-12-23. Model bench, ``signoff sim`` at ss from 15:23, reltol 1e-4 at the
    default charge tolerance: precise 157 s, fast 157 s, 1.32 V 266 s. At ss the figures read
    51.69 and 42.78 dB (precise and fast SNDR after correction) against 51.64 and 43.42 dB at
    chgtol 1e-16 in CI, offset before 7.26 against 7.22 %FS, offset supply -1136.5 against
    -1136 mV/V. At ff from 15:46: precise 324 s, fast 296 s, 1.08 V 202 s, 324 s in all; 50.79 and
    46.74 dB against 50.80 and 46.72 dB, precise ring step 37.66 against 37.16 ps. Transfer at ff
    from 15:39, two precise shares at chgtol 1e-16: 2448 and 2409 s, fast 591 s, precise block run
    715 s, fast block run 266 s, 107 minutes of CPU in all; fast span 239, least steps 7 and 30,
    model_error_pct 0.2066 (0.2066 in CI with four shares), fast_model_error_pct 0.42 (2.51 in CI,
    when the fast block run integrated at chgtol 1e-16 and the fast transfer decks did not).
    Precise slice at tt from 14:59 (``accuracy_run.tcl tt precise``): chgtol 1e-16 837 s and
    235,649 points for codes 2694 2888 3083 3278 3473, own tolerance 323 s and 57,593 points for
    2710 2903 3095 3288 3481; the same with KLU 839 and 324 s. From 15:21: reltol 2e-3 278 s
    and 39,451 points; chgtol 1e-13 alone and with reltol 2e-3 stopped early.
