# spotvolt

spotvolt is a compact time-domain ADC channel for per-core supply telemetry. It converts a
voltage of 0.1 to 0.9 V into a 12-bit word at 20 MS/s (fast mode) or 5 MS/s (precise mode),
with a charge-sharing voltage-to-time converter (VTC) and a gated-ring time-to-digital
converter (TDC) in IHP SG13G2 with the 1.2 V sg13_lv devices. The analog blocks are
transistor-level xschem schematics, and the VTC core, the bias and the detector are also drawn in
Magic, so that the channel's rows simulate their extracted netlists. The conversion control is
synthesisable SystemVerilog that runs inside ngspice through d_cosim.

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

The figures below come from the run of `bash .ci/run` on a clean clone of revision 235897d with
an empty HOME, started on 2026-12-23 at 01:32 (38 minutes), which ran transfer, vtc, noise, ring
and startup at tt, ss and ff, the four mismatch samples of transfer and power at tt, and the
sign-off runs of the drawn blocks. Transfer, vtc, noise, startup and power simulate the
extracted VTC core, bias and detector (capacitance only, with the units drawn for matching
merged into one device each) with the schematics of input_switch and tdc_ring; ring simulates
the tdc_ring schematic. Startup and transfer use the d_cosim control. Power reads every supply
with the synthesised control on the kit's transistor-level cells over conversions 2 and 3 after
reset, where the ramps and the ring run longest, and a d_cosim run of the same circuit moves the
analog part to the settled sink. Each figure is the worst over the corners and supply ends that
the row names and that were run. The noise figures are estimates from .noise, because ngspice
has no periodic noise analysis.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typical: fast span | at least 128 codes | 194 | tt | extracted core | met |
| function: fast span | at least 100 codes | 132 | ss | extracted core | met |
| monotonic_fast: least fast step | at least 1 code | 4 | ss | extracted core | met |
| monotonic_precise: least precise step | at least 1 code | 16 | ss | extracted core | met |
| monotonic_fast_mismatch, monotonic_precise_mismatch: 4 samples | at least 1 code | 6 and 24 | tt, every sample | extracted core | met |
| model_match | at most 0.5 %FS | no model yet | | | pending |
| linearity_fast: vtc.inl_pct | at most 1 %FS | 0.163 | ss, 1.08 V | extracted core | met |
| ramp_fast: vtc.ramp_max_ns | at most 25 ns | 21.88 | ss, 1.32 V | extracted core | met |
| trip_headroom: vtc.headroom_mv | at least 100 mV | 156.7 | ss | extracted core | met |
| noise_precise: noise.input_mv, estimate from .noise | at most 0.8 mV rms | 0.630 | ff | extracted core | met |
| ring_step: ring.step_ps | at most 100 ps | 82.7 | ss, -20 C | schematic | met |
| first_code_enable: startup.enable_us | at most 2 us | 1.76 | ff, precise mode | extracted core | met |
| first_code_mode: startup.mode_us | at most 2 us | 1.38 | tt, ss, ff | extracted core | met |
| power_fast: power.total_mw | at most 0.75 mW | 0.683 | tt, 0.1 V | extracted core, synthesised control, d_cosim settling run | met |
| sndr_precise, sndr_fast, and their stretch rows | at least 48 and 40 dB | no model yet | | | pending |
| offset, gain error and supply sensitivity | reported | no model yet | | | pending |
| logic_bench, logic_reset | 0 | no logic bench yet | | | pending |
| flow_routed, slack_slow, slack_fast, area_logic | 0 | no flow yet | | | pending |
| area_vtc_core, area_bias, area_detector | reported | 2277, 6076, 330 um2 | | drawn layout | reported |
| ramp_memory (project row) | at most 1 %FS | 0.020 | tt, 1.08 and 1.32 V | extracted core | met |
| sink_hold_fast (project row) | at most 1 % | 6.81 | ff, 1.08 V | extracted core | missed at tt, ss and ff, pending |
| sink_hold_precise (project row) | at most 1 % | 2.16 | ff, 1.08 V | extracted core | missed at ff, pending |
| logic_supply (project row) | at most 0.1 %FS | 0.030 | tt, 1.32 V | extracted core | met |
| ring_dividers (project row) | 0 edges | 0 | every corner, -20 and 105 C | schematic | met |
| bias_flat (bias) | at most 1.5 % | 0.981 | ff | extracted bias | met, SIGNOFF PASS |
| detector_delay (detector) | at most 1 ns | 0.952 | ss | extracted detector | met, SIGNOFF PASS |
| dcg_drop (vtc_core) | at most 50 mV | 49.18 | ss | extracted core | met, SIGNOFF PASS |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The VTC core, the bias and
the detector end SIGNOFF PASS on their own configurations. The channel's configuration ends
SIGNOFF OPEN at best, because the rows and parts in `signoff/pending` stand open.

## Limits of this cut

- The sink current falls by more than 1% between the start of the 0.1 V ramp and the trip at
  the low supply, worst at ff and 105 C with VDD at 1.08 V (rows sink_hold_fast and
  sink_hold_precise, project rows, in `signoff/pending`).
- The bias occupies 6076 um2 and the control about 6000 um2 when synthesised, against 300 and
  3500 um2 in the plan; area is reported, not bound.
- The real-number model, the logic testbench, the OpenROAD flow and their rows and faults are not
  built yet.
- The whole of CI takes 38 minutes on 8 cores (2305 s on revision 235897d), within the 45
  minutes asked but above the 30 aimed at. The whole-channel runs (transfer at three corners and
  four mismatch samples, start-up at three corners and power) set its time.

## Set-up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and
Icarus Verilog's libvvp, xschem, Magic, KLayout with its Python module, netgen, Icarus Verilog,
Yosys, Tcl, and the sign-off command `signoff`. The sign-off command is a tool that the project
needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands in `signoff/pending`, and is not a sign-off.

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles and synthesises the control, and converts a short input staircase at the typical corner, printing the codes |
| `make test` | runs the measurement and control tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the VTC core, the bias and the detector in Magic into build/layout/ |
| `make merged` | extracts the drawn blocks with `signoff extract` and writes them with their parallel units merged (build/merged/), the netlists that the channel's rows simulate |
| `make capture-run` | converts inputs whose ring counts cross the carries into bits 4 and 5 with the synthesised control on the kit's transistor-level cells, at tt, at ss and -20 C with VDD 1.32 V and VDDD 1.08 V, and at ff and -20 C, and checks each word against the ring's P0 rises and frozen phase (outside CI, 50 to 110 minutes; the ss corner runs with reltol=1e-4) |
| `make speed-run` | times the same whole-channel slice on this circuit and on an earlier revision (outside CI) |
| `make crossings` | runs vtc, ring and noise at five corner crossings (outside CI, doc/crossings.md) |
| `make mismatch` | runs vtc and ring on 8 mismatch samples at tt (outside CI, doc/crossings.md) |
| `make pwell-proof` | draws, checks and matches one nfet in an isolated p-well (doc/layout.md) |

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

After RST_N, a rising EN or a change of MODE, VALID stays low for 22 fast or 6 precise
conversions while the bias settles. If TIN is still high at the window end, DATA is 0 with
OVR. If TIN never rises, DATA is 4095 with OVR. Codes are clamped and never wrap.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: input_switch, vtc_core, bias, detector, tdc_ring |
| `layout/` | Magic Tcl scripts of the drawn blocks, and their image scripts |
| `spice/` | the levels above: spotvolt_analog, spotvolt, and the d_cosim wrapper of the control |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | testbenches: transfer, vtc, noise, ring, startup, power |
| `scripts/` | netlisting, synthesis, measurements and by-hand runs |
| `signoff/` | the sign-off configurations (the channel and each drawn block), the locked limits and the open items |
| `tests/` | tests of the measurements and of the control; `tests/cases/` holds their inputs, `tests/faults/` the planted faults, `tests/crossings/` the crossing and mismatch configurations |
| `mk/` | make fragments: control, layout, crossings |
| `doc/` | design review table, design failures, layout notes and corner crossings |
