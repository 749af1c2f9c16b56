# spotvolt

spotvolt is a compact time-domain ADC channel for per-core supply telemetry. It converts a
voltage of 0.1 to 0.9 V into a 12-bit word at 20 MS/s (fast mode) or 5 MS/s (precise mode),
with a charge-sharing voltage-to-time converter (VTC) and a gated-ring time-to-digital
converter (TDC) in IHP SG13G2 with the 1.2 V sg13_lv devices. The analog blocks are
transistor-level xschem schematics, and the VTC core, the bias and the detector are also drawn in
Magic, so that the channel's rows simulate their extracted netlists. The conversion control is
synthesisable SystemVerilog that runs inside ngspice through d_cosim.

The datasheet (`doc/datasheet.md`) is the user guide: pins, operation and timing, results,
curves, area, power and the limits of the design.

## Block diagram

```
               1 kOhm (testbench)
  VIN ──/\/\──┬──[SIN]──┐ c2b                         VDD
              │         ├──||── C2, 4 x 250 fF ──┐     │
  VSS ────────┴─[SGND]──┘                        │  C1, 4 x 250 fF
                                                 x ────┴──[PCH]── VDD
                                                 │
                                 [DCG, dummy]────┴──► trip inverter ─► SR latch ─► TIN
                                      │                       START, STOP ┘        │
                  IREF ──► bias: cascoded NMOS sink                      gated ring, 5 stages
                           8 units of 10 uA, RC-filtered gate                      │ P0..P4
                                                                 dividers by two on P0 and P3, on VDD
                                                                                   │ R0, R3, P0..P4
                                                                                   ▼
  CLK, RST_N, EN, MODE ──────────► conversion control (SystemVerilog) ──► DATA[11:0], VALID, OVR
```

The input is sampled on the bottom plate of C2 while x is held at VDD. When PCH opens, the
charge on x is fixed. SGND then grounds c2b, so x settles near VDD - VIN/2, and the sink
discharges x at 80 uA (fast) or 20 uA (precise) until the detector trips. The ring runs while
TIN is high. Two toggle dividers on VDD beside the ring halve the rate of P0 and P3 rises for
the control, whose standard cells run on VDDD. The control counts ring periods, decodes the frozen ring phase, and registers
DATA = 4095 - t, where t is the ramp in ring steps, so the code rises with the input. The
technique follows "An I/O-Sized ADC with Second-Order TDC and MOM Capacitor Voltage-to-Time
Converter" (IEICE Transactions on Electronics, 2015), sections 2 and 3.

## Results

The figures below come from the run of `bash .ci/run` on a clean clone of revision ada62fe with
an empty HOME, started on 2026-12-23 at 22:48 (every figure as in the run of 4672a8f, which this
table gave before), which ran transfer, vtc, noise, ring, startup and
model at tt, ss and ff, the four mismatch samples of transfer and power at tt, and the sign-off
runs of the drawn blocks. Transfer, vtc, noise, startup, power and model simulate the extracted
VTC core, bias and detector (capacitance only, with the units drawn for matching merged into one
device each) with the schematics of input_switch and tdc_ring; ring simulates the tdc_ring
schematic. Startup and transfer use the d_cosim control. The precise decks of transfer's nominal
runs and the model's block runs integrate with chgtol 1e-16, which puts their codes within one
code of a converged reference (design review, F2). Power reads every supply with the synthesised
control on the kit's transistor-level cells over conversions 2 and 3 after reset, where the ramps
and the ring run longest, and a d_cosim run of the same circuit moves the analog part to the
settled sink. Each figure is the worst over the corners and supply ends that the row names. The
noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typical: fast span | at least 128 codes | 193 | tt | extracted core | met |
| function: fast span | at least 100 codes | 134 | ss | extracted core | met |
| monotonic_fast: least fast step | at least 1 code | 4 | ss | extracted core | met |
| monotonic_precise: least precise step | at least 1 code | 16 | ss | extracted core | met |
| monotonic_fast_mismatch, monotonic_precise_mismatch: 4 samples | at least 1 code | 5 and 23 | tt, every sample | extracted core | met |
| model_match: transfer.model_error_pct | at most 0.5 %FS | 0.256 | tt (0.185 ss, 0.207 ff) | model against extracted core | met |
| linearity_fast: vtc.inl_pct | at most 1 %FS | 0.176 | ss, 1.08 V | extracted core | met |
| ramp_fast: vtc.ramp_max_ns | at most 25 ns | 21.94 | ss, 1.32 V | extracted core | met |
| trip_headroom: vtc.headroom_mv | at least 100 mV | 156.7 | ss | extracted core | met |
| noise_precise: noise.input_mv, estimate from .noise | at most 0.8 mV rms | 0.729 | ff | extracted core | met |
| ring_step: ring.step_ps | at most 100 ps | 82.7 | ss, -20 C | schematic | met |
| first_code_enable: startup.enable_us, time to the first word flagged valid and within 2 codes of the settled code | at most 2 us | 1.56 | tt, ss, ff | extracted core | met |
| first_code_mode: startup.mode_us, time to the first word flagged valid and within 2 codes of the settled code | at most 2 us | 1.38 | tt, ss, ff | extracted core | met |
| power_fast: power.total_mw | at most 0.75 mW | 0.693 | tt, 0.1 V | extracted core, synthesised control, d_cosim settling run | met |
| sndr_precise: model.precise_sndr_db after correction | at least 48 dB | 50.80 (51.67 tt, 51.64 ss) | ff | model | met |
| sndr_fast: model.fast_sndr_db after correction | at least 40 dB | 43.42 (45.81 tt, 46.72 ff) | ss | model | met |
| sndr_precise_stretch, sndr_fast_stretch | at least 54 and 44 dB | 50.80 and 43.42 | ff and ss | model | printed, missed |
| SNDR before correction, precise and fast | reported | 51.13 and 45.45 (tt), 51.06 and 42.68 (ss), 50.16 and 46.21 (ff) dB | | model | reported |
| offset_before, offset_after | reported | 10.32 and -0.007 %FS (tt), 7.22 and -0.004 (ss), 12.10 and -0.007 (ff) | | model | reported |
| gain_before, gain_after | reported | -14.11 and 0.011 % (tt), -12.27 and 0.002 (ss), -15.82 and 0.011 (ff) | | model | reported |
| offset_supply | reported | -1178 mV/V (tt), -1136 (ss), -1178 (ff), the model's figure, read on the ideal line | | model | reported |
| logic_bench: logic.failures | 0 | 0 (2805 checks; 5 listed misses, see `signoff/pending`) | RTL, routed netlist with slow and fast delays | control in Icarus | met |
| logic_reset: logic.unknown_outputs | 0 | 0 | RTL, routed netlist | control in Icarus | met |
| flow_routed: flow.route_violations | 0 | 0 | | routed control | met |
| slack_slow, slack_fast | at least 0 ns | 0.0144 and 0.1107 | slow and fast library, 5% derate | routed control | met |
| area_logic: flow.core_area_um2 | reported | 19670 (cells 8312, 597 cells) | | routed control | reported |
| area_vtc_core, area_bias, area_detector | reported | 2277, 6454, 330 um2 | | drawn layout | reported |
| ramp_memory (project row) | at most 1 %FS | 0.033 | ff | extracted core | met |
| sink_hold_fast (project row) | at most 1 % | 2.09 | ff, 1.32 V | extracted core | missed at tt, ff and ss with 1.32 V, pending |
| sink_hold_precise (project row) | at most 1 % | 1.29 | ff, 1.32 V | extracted core | missed at tt, ff and ss with 1.32 V, pending |
| logic_supply (project row) | at most 0.1 %FS | 0.020 | tt | extracted core | met |
| ring_dividers (project row) | 0 edges | 0 | every corner, -20 and 105 C | schematic | met |
| bias_flat (bias) | at most 1.5 % | 1.043 | ff | extracted bias | met, SIGNOFF PASS |
| detector_delay (detector) | at most 1 ns | 0.952 | ss | extracted detector | met, SIGNOFF PASS |
| dcg_drop (vtc_core) | at most 50 mV | 49.18 | ss | extracted core | met, SIGNOFF PASS |

The offset before correction is read on the ideal line of the charge-sharing converter (x starts
at VDD less half the input and falls at the ramp's slope at the trip), so it holds the trip, the
lag and the detector's delay. Offset and gain are read on the precise mode.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The VTC core, the bias and
the detector end SIGNOFF PASS on their own configurations. The channel's configuration ends
SIGNOFF OPEN at best, because the rows and parts in `signoff/pending` stand open.

## Limits of this cut

- The sink current changes by more than 1% between the start of the 0.1 V ramp and the trip,
  worst at ff and 105 C with VDD at 1.32 V (rows sink_hold_fast and sink_hold_precise, project
  rows, in `signoff/pending`). One cascode's output conductance sets about 0.85% of it.
- The bias occupies 6454 um2 and the control about 6000 um2 when synthesised, against 300 and
  3500 um2 in the plan; area is reported, not bound.
- The fast codes of transfer integrate at the channel's own tolerance, which reads about 1% of
  the ring steps counted high, so the model lies up to 2.5 %FS from them (transfer's
  fast_model_error_pct, printed and not bound).
- The routed control's first counter stage has 14 ps of setup slack at the slow library with the
  ss ring at 1.32 V (design review, L3), and the gate-level runs in Icarus carry the cells'
  delays without their timing checks (L4).
- 0 V and VDD convert in range, with VALID and without OVR. OVR and the clamp need inputs further
  out (design review, L1).
- The whole of CI takes 106 minutes on 8 cores (6376 s and 793 minutes of CPU time on revision
  ada62fe; 91 minutes on 482b3bd with the same benches), above the 45 minutes asked and the 60
  allowed for accurate codes. The precise transfer decks at chgtol 1e-16, the mismatch samples,
  start-up, the model's block runs in transfer and model, and the planted ring fault, which
  reruns the model at every corner, set its time (design review, K5, K6 and "Time of the whole
  of CI on revision ada62fe").

## Set-up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and
Icarus Verilog's libvvp, xschem, Magic, KLayout with its Python module, netgen, Icarus Verilog,
Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, Python 3 with
numpy, and the sign-off command `signoff`. The sign-off command is a tool that the project
needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands in `signoff/pending`, and is not a sign-off.

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles and synthesises the control, and converts a short input staircase at the typical corner, printing the codes |
| `make test` | runs the measurement and control tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the VTC core, the bias and the detector in Magic into build/layout/ |
| `make merged` | extracts the drawn blocks with `signoff extract` and writes them with their parallel units merged (build/merged/), the netlists that the channel's rows simulate |
| `make capture-run` | converts inputs whose ring counts cross the carries into bits 4 and 5 with the flow's routed control on the kit's transistor-level cells, at tt, at ss and -20 C with VDD 1.32 V and VDDD 1.08 V, and at ff and -20 C, and checks each word against the ring's P0 rises and frozen phase (outside CI, about an hour for each corner on the routed netlist; the script runs the ss corner with reltol=1e-4) |
| `make flow` | places and routes the control with the kit's stock OpenROAD flow into build/flow/, with its SDF at the slow and fast libraries |
| `make logic` | runs the control's testbench and reset test on the RTL and on the routed netlist, as the logic bench does |
| `make plots` | draws the datasheet's curves and layouts into doc/plots/ from the folders of `signoff sim` runs (installs matplotlib into build/venv) |
| `make speed-run` | times the same whole-channel slice on this circuit and on an earlier revision (outside CI) |
| `make crossings` | runs vtc, ring and noise at five corner crossings (outside CI, doc/crossings.md) |
| `make mismatch` | runs vtc and ring on 8 mismatch samples at tt (outside CI, doc/crossings.md) |
| `make pwell-proof` | draws, checks and matches one nfet in an isolated p-well (doc/layout.md) |
| `make sink-probe` | prints the operating point of every device of the sink path at the trip of the 0.1 V ramp, for example with `PROBE_CORNER=ff PROBE_SUPPLY=1.08` (outside CI) |
| `tclsh scripts/accuracy_run.tcl CORNER MODE SETTINGS` | converts a five-input whole-channel slice at several integration settings side by side, to read the integration error of the codes (outside CI) |

`bash .ci/run` does what CI does: it installs what is missing, runs `make test` and prints
the open items.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply of the VTC, bias, detector and ring |
| VDDD, VSSD | supply | 1.08 to 1.32 V | supply of the conversion control |
| VIN | input | 0.1 to 0.9 V | signal, driven through 1 kOhm |
| IREF | input | 10 uA | reference current into the bias |
| CLK | input | 160 MHz | conversion clock |
| RST_N | input | logic | asynchronous reset, released synchronously |
| EN | input | logic | low powers the bias and ring down and holds DATA |
| MODE | input | logic | 0 is fast mode (80 uA sink), 1 is precise mode (20 uA sink) |
| DATA[11:0] | output | logic | one word per conversion |
| VALID | output | logic | the word comes from a complete conversion after blanking |
| OVR | output | logic | the ramp left the window, or never started |

Every control input of an analog block passes through a local inverter on VDD, so VDDD may sit
anywhere in its range independently of VDD.

## Operation

A conversion takes 8 clock cycles in fast mode and 32 in precise mode. The table gives the
cycle of each event, counted from k0, the start of a conversion.

| cycle | fast | precise | event |
|---|---|---|---|
| window end to k2 | k8 | k20 | PCH holds x at VDD, SIN tracks VIN |
| k2 | 2 | 2 | PCH opens, the sample is taken |
| k2 + half | 2.5 | 2.5 | SIN opens |
| k3 | 3 | 3 | SGND closes, the ring reset is released half a cycle later |
| k4 | 4 | 4 | START and DCG rise, TIN rises, the ring runs |
| window end | 8 | 20 | START and DCG fall, STOP ends a ramp that has not tripped |
| window end + 2 | 10 | 22 | count and phase are captured, DATA, VALID and OVR are registered |

After RST_N, a rising EN or a change of MODE, VALID rises after 22 fast or 6 precise
conversions, before the bias has settled, so the first words with VALID read several codes
low. If TIN is still high at the window end, DATA is 0 with OVR. If TIN never rises, DATA is
4095 with OVR. Codes are clamped and never wrap.

## Model

`model/spotvolt_model.sv` is a real-number model of the channel for Icarus Verilog, with the
control's sequence, blanking, clamping, OVR and VALID. At the sampling edge the model takes the
input, adds a seeded normal sample of the input-referred noise, and converts it with the
equations below, in which u is the start of x above the trip.

| step | equation | parameters |
|---|---|---|
| start of x | x0 = VDD - gain VIN - share | gain (C2 over the total of x), share (the charge-sharing step) |
| ramp to the trip | t_trip = lag + linear u + square u^2, with u = x0 - trip | lag, linear and square per mode |
| TIN | TIN falls at t_trip + detector and rose at rise after k4 | detector per mode, rise |
| ring | edge 0 at ring_first after TIN rises, edge k one step of its place in the ten-step cycle later | ring_first, ring_step0 to ring_step9 |
| freeze | a rising edge counts if it comes no later than ring_stop_rise after TIN falls, a falling edge no later than ring_stop_fall | ring_stop_rise, ring_stop_fall |
| word | DATA = 4095 - t, with t the edges counted, clamped, and OVR for a ramp that leaves the window or never starts | |

Every parameter comes from block runs at the corner: the channel's analog top (spotvolt_analog)
in each mode, driven with the control's phases, with a lone detector swept in DC for the trip,
and the noise testbench for the noise. The `model` bench makes its own runs, fits a third-order
correction from code to input on a slow ramp of 4096 inputs, and reads SNDR with numpy on a tone
of 127 cycles in 8192 words (precise, 77.5 kHz at 5 MS/s) or 32768 words (fast, 77.5 kHz at
20 MS/s) at -0.5 dBFS. The transfer bench makes the same block runs beside its own decks and
holds the model's precise codes to the transistors' (model_match).

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: input_switch, vtc_core, bias, detector, tdc_ring |
| `layout/` | Magic Tcl scripts of the drawn blocks, and their image scripts |
| `spice/` | the levels above: spotvolt_analog, spotvolt, and the d_cosim wrapper of the control |
| `rtl/` | conversion control and its d_cosim wrapper |
| `model/` | real-number model of the channel and its file-driven testbench |
| `benches/` | testbenches: transfer, model, vtc, noise, ring, startup, power, logic, flow |
| `scripts/` | netlisting, synthesis, measurements and by-hand runs |
| `signoff/` | the sign-off configurations (the channel and each drawn block), the locked limits and the open items |
| `tests/` | tests of the measurements and of the control; `tests/cases/` holds their inputs, `tests/faults/` the planted faults, `tests/crossings/` the crossing and mismatch configurations |
| `flow/` | the OpenROAD flow's settings and the control's constraints |
| `mk/` | make fragments: control, layout, crossings, flow, logic, plots |
| `doc/` | datasheet, design review table, design failures, layout notes, corner crossings and plots |
