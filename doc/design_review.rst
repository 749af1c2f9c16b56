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
    (10 codes) further off than the pair near bit 4. The cause is not found yet, and the case
    stays open as ``capture_timing`` in ``signoff/pending``.

