# spotvolt

spotvolt is a compact time-domain ADC channel for per-core supply telemetry. It converts a
voltage of 0.1 to 0.9 V into a 12-bit word at 20 MS/s (fast mode) or 5 MS/s (precise mode),
with a charge-sharing voltage-to-time converter (VTC) and a gated-ring time-to-digital
converter (TDC) in IHP SG13G2 with the 1.2 V sg13_lv devices. The analog blocks are
transistor-level schematics; the conversion control is synthesisable SystemVerilog that runs
inside ngspice through d_cosim.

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
                                                                                   ▼
  CLK, RST_N, EN, MODE ──────────► conversion control (SystemVerilog) ──► DATA[11:0], VALID, OVR
```

The input is sampled on the bottom plate of C2 while x is held at VDD. When PCH opens, the
charge on x is fixed. SGND then grounds c2b, so x settles near VDD - VIN/2, and the sink
discharges x at 80 uA (fast) or 20 uA (precise) until the detector trips. The ring runs while
TIN is high. The control counts ring periods, decodes the frozen ring phase, and registers
DATA = 4095 - t, where t is the ramp in ring steps, so the code rises with the input. The
technique follows "An I/O-Sized ADC with Second-Order TDC and MOM Capacitor Voltage-to-Time
Converter" (IEICE Transactions on Electronics, 2015), sections 2 and 3.

## Results

The figures come from the schematic of this commit's circuit, in runs made on 2026-12-22: `signoff run signoff/spotvolt.toml` for transfer (tt, ss, ff and four mismatch samples at tt) and startup (tt and ss), and `signoff sim` for vtc, ring and noise at every corner and for power at tt. Each figure is the worst over the corners and samples of its row. The power row simulates the control as its synthesised netlist, and the noise row is an estimate from .noise. The startup run at ff did not finish in this session. In the last `bash .ci/run`, the ff transfer run was stopped by its testbench's time limit, which has since been raised, so its figures come from the sign-off run before it.

| row | limit | figure | where | status |
|---|---|---|---|---|
| function_typical: fast span, transfer | at least 128 codes | 192 | tt | met on the schematic |
| function: fast span, transfer | at least 100 codes | 131 | ss | met on the schematic |
| monotonic_fast: least fast step | at least 1 code | 4 | ss | met on the schematic |
| monotonic_precise: least precise step | at least 1 code | 16 | ss | met on the schematic |
| monotonic_fast_mismatch: 4 samples | at least 1 code | 5 | tt | met on the schematic |
| monotonic_precise_mismatch: 4 samples | at least 1 code | 22 | tt | met on the schematic |
| model_match | at most 0.5 %FS | no model yet | | pending |
| linearity_fast: vtc.inl_pct | at most 1 %FS | 0.196 | tt | met on the schematic |
| ramp_fast: vtc.ramp_max_ns | at most 25 ns | 20.96 | ss, 1.32 V | met on the schematic |
| trip_headroom: vtc.headroom_mv | at least 100 mV | 156.7 | ss | met on the schematic |
| ramp_memory (project row): vtc.memory_pct | at most 1 %FS | 0.155 | ss | met on the schematic |
| noise_precise: noise.input_mv, estimate from .noise | at most 0.8 mV rms | 0.702 | ff | met on the schematic |
| ring_step: ring.step_ps | at most 100 ps | 82.7 | ss, -20 C | met on the schematic |
| first_code_enable: startup.enable_us | at most 2 us | 1.36 | tt, ss (ff not finished) | met on the schematic |
| first_code_mode: startup.mode_us | at most 2 us | 1.36 | tt, ss (ff not finished) | met on the schematic |
| power_fast: power.total_mw | at most 0.75 mW | 0.572 | tt | met on the schematic |
| sndr_precise, sndr_fast | at least 48 and 40 dB | no model yet | | pending |
| logic_bench, logic_reset | 0 | no logic bench yet | | pending |
| flow_routed, slack_slow, slack_fast | 0 | no flow yet | | pending |

Every figure above comes from the schematic: the five leaf cells are simulated as xschem
netlists with junction areas and estimated wire loads, and no block is drawn yet. The noise
figures are estimates from .noise, because ngspice has no periodic noise analysis. The power
figure simulates the control as its Yosys netlist on the kit's transistor-level standard
cells. The rows that stand open, with their reasons, are listed in `signoff/pending`. The
model, the logic testbench, the OpenROAD flow, the layouts and the planted faults are not
built yet.

## Limits of this first cut

- The DCG and dummy nfets have their p-wells on the sink node and the SIN nfet on c2b, so
  the layout needs isolated p-wells there.
- The ring draws about 470 uW while it runs at the typical corner, so it takes more than its
  100 uW share of the power budget at mid-scale. The synthesised control occupies about
  6000 um2, against a 3500 um2 plan.
- At ff in precise mode the 0.1 V code moves by 10 codes when VDDD drops from 1.32 to 1.08 V.
- With the synthesised control in place of d_cosim, `make capture-run` reads 8 to 19 codes
  higher at tt; the cause is not found yet (doc/design_review.rst, runs recorded).
- A whole-channel run costs about 0.2 s of CPU for each simulated nanosecond, most of it while
  the ring runs, so the sign-off takes about an hour on 8 cores.

## Set-up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and
Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys, Tcl, and the sign-off command
`signoff`. The sign-off command is a tool that the project needs and does not ship. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles and synthesises the control, and converts a short input staircase at the typical corner, printing the codes |
| `make test` | runs the measurement and control tests, then `signoff run` on every configuration in `signoff/` |
| `make capture-run` | converts inputs whose ring counts cross a carry, once with the d_cosim control and once with the synthesised netlist on the kit's transistor-level cells |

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
| `spice/` | the levels above: spotvolt_analog, spotvolt, and the d_cosim wrapper of the control |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | testbenches: transfer, vtc, noise, ring, startup, power |
| `scripts/` | netlisting, synthesis, measurements and by-hand runs |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `tests/` | tests of the measurements and of the control; `tests/cases/` holds their inputs |
| `doc/` | design review table and design failures |
