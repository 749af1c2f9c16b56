# spotvolt datasheet

spotvolt is a 12-bit time-domain ADC channel for per-core supply telemetry in IHP SG13G2. It
converts 0.1 to 0.9 V into one word per conversion at 20 MS/s (fast mode) or 5 MS/s (precise
mode). A charge-sharing voltage-to-time converter turns the input into the length of a ramp, and
a gated five-stage ring counts that length in steps of 37 to 83 ps. The analog blocks use the
1.2 V sg13_lv devices on VDD, and the conversion control is synthesised onto the kit's standard
cells on VDDD. The technique follows "An I/O-Sized ADC with Second-Order TDC and MOM Capacitor
Voltage-to-Time Converter" (IEICE Transactions on Electronics, 2015), sections 2 and 3.

## Block diagram

```
               1 kOhm (source)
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
  CLK, RST_N, EN, MODE ──────────► conversion control (VDDD) ──► DATA[11:0], VALID, OVR
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply of the converter, bias, detector and ring |
| VDDD, VSSD | supply | 1.08 to 1.32 V, independent of VDD | supply of the conversion control |
| VIN | input | 0.1 to 0.9 V | signal, driven through about 1 kOhm |
| IREF | input | 10 uA into the pin | reference current of the bias |
| CLK | input | 160 MHz | conversion clock |
| RST_N | input | VDDD logic | asynchronous reset, released synchronously |
| EN | input | VDDD logic | low powers the bias and the ring down and holds DATA |
| MODE | input | VDDD logic | 0 selects fast mode (80 uA sink), 1 precise mode (20 uA sink) |
| DATA[11:0] | output | VDDD logic | one word per conversion, rising with VIN |
| VALID | output | VDDD logic | the word comes from a complete conversion after blanking |
| OVR | output | VDDD logic | the input lies outside the range, and DATA is clamped |

The channel must be fed from a quiet analog supply, because the offset follows VDD by more
than 1 V of input per volt of supply.

## Operation

C2's bottom plate tracks VIN while x is held at VDD. When PCH opens, the charge on x is fixed.
SGND then grounds the bottom plate, so x settles near VDD - VIN/2, and the sink discharges x at
the current of the selected mode until the detector trips. The ring runs while TIN is high and
freezes when it falls. Two cycles after the window end the control captures the ring-period
counts and the frozen phase and registers DATA = 4095 - t, where t is the ramp in ring steps.

After RST_N, a rising EN or a change of MODE, VALID rises after 22 fast or 6 precise
conversions, before the bias has settled, so the first words with VALID read several codes low.
The words are within 2 codes of the settled code by 2 us after EN or a MODE change. The startup
bench, with an ideal 10 uA source on IREF, gives 1.56 us after EN and 1.38 us after a MODE
change, and capacitance on IREF can move that word one precise conversion (0.2 us) later. If
TIN is still high at the window end, DATA is 0 with OVR. If x starts below the trip, TIN never
rises and DATA is 4095 with OVR. Codes never wrap.

### Timing of one conversion

Each character of the diagrams is half a cycle of CLK (3.125 ns). The word of conversion n is
registered two cycles after its window end and holds until the word of conversion n + 1.

Fast mode, 8 cycles (50 ns), a ramp that trips at the start of cycle 7:

```
cycle      0 1 2 3 4 5 6 7 8 9 10
CLK        -_-_-_-_-_-_-_-_-_-_-_
PCH_B      ____------------______
SIN        -----___________------
SGND       ______----------______
START, DCG ________--------______
STOP       ------__________------
TIN        _________-----________
DATA       ====================X=
```

Precise mode, 32 cycles (200 ns), cycles 0 to 22 of a ramp that trips at the start of cycle 13:

```
cycle      0   2   4   6   8   10  12  14  16  18  20  22
CLK        -_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_
PCH_B      ____------------------------------------______
SIN        -----___________________________________------
SGND       ______----------------------------------______
START, DCG ________--------------------------------______
STOP       ------__________________________________------
TIN        _________-----------------____________________
DATA       ============================================X=
```

PCH_B high opens PCH, SIN and SGND high close their switches, and STOP is active high. X on
DATA marks the register edge of the word. In both modes the ring's reset is released half a cycle after
k3 and applied again after the capture.

## Results

Every row of the specification is listed with its limit, its worst figure over the corners (tt
27 C 1.2 V, ss -20 C 1.08 V, ff 105 C 1.32 V) and the supply ends that it names, and where the
figure comes from. The figures come from the clean-clone CI run of revision ada62fe
(2026-12-23, 22:48), the logic and flow rows included, and equal those that this table gave
before from the CI run of 4672a8f and the logic and flow runs of 482b3bd. "Extracted core" means the extracted VTC core, bias and
detector (capacitance only) with the schematics of input_switch and tdc_ring and the d_cosim
control. The noise figure is an estimate from .noise, because ngspice has no periodic noise
analysis.

| row | limit | figure | corner | from |
|---|---|---|---|---|
| function_typical (fast span) | at least 128 codes | 193 | tt | extracted core |
| function (fast span) | at least 100 codes | 134 | ss | extracted core |
| monotonic_fast (least fast step) | at least 1 code | 4 | ss | extracted core |
| monotonic_precise (least precise step) | at least 1 code | 16 | ss | extracted core |
| monotonic mismatch, 4 samples | at least 1 code | 5 (fast), 23 (precise) | tt | extracted core |
| model_match | at most 0.5 %FS | 0.256 | tt | model against extracted core |
| linearity_fast (INL) | at most 1 %FS | 0.176 | ss, 1.08 V | extracted core |
| ramp_fast (ramp at 0.1 V) | at most 25 ns | 21.94 | ss, 1.32 V | extracted core |
| trip_headroom | at least 100 mV | 156.7 | ss | extracted core |
| noise_precise (estimate from .noise) | at most 0.8 mV rms | 0.729 | ff | extracted core |
| ring_step | at most 100 ps | 82.66 | ss, -20 C | schematic |
| first_code_enable (first word flagged valid and within 2 codes of the settled code) | at most 2 us | 1.559 | every corner | extracted core |
| first_code_mode (first word flagged valid and within 2 codes of the settled code) | at most 2 us | 1.384 | every corner | extracted core |
| power_fast | at most 0.75 mW | 0.693 | tt | extracted core, synthesised control |
| sndr_precise (after correction) | at least 48 dB | 50.80 | ff | model |
| sndr_fast (after correction) | at least 40 dB | 43.42 | ss | model |
| sndr_precise_stretch, sndr_fast_stretch | at least 54 and 44 dB | 50.80 and 43.42, missed | ff, ss | model |
| offset before and after correction | reported | 12.10 and -0.007 %FS | ff | model |
| gain error before and after correction | reported | -15.82 and 0.011 % | ff | model |
| offset_supply | reported | -1178 mV/V, the model's figure, read on the ideal line | tt, ff | model |
| logic_bench (testbench failures) | 0 | 0 of 2805 checks | RTL, routed netlist with slow and fast delays | control in Icarus |
| logic_reset (unknown outputs after reset) | 0 | 0 | RTL, routed netlist | control in Icarus |
| flow_routed (route violations) | 0 | 0 | | routed control |
| slack_slow, slack_fast (5% derate) | at least 0 ns | 0.014 and 0.111 ns | slow and fast library | routed control |
| area_logic | reported | 19670 um2 core, 8312 um2 of cells | | routed control |
| area_vtc_core, area_bias, area_detector | reported | 2277, 6454, 330 um2 | | drawn layout |

The project adds rows of its own: ramp_memory 0.033 %FS (limit 1), logic_supply 0.020 %FS (limit
0.1), ring_dividers 0 edges, and sink_hold_fast and sink_hold_precise, which are missed (2.09% and
1.29% at ff and 1.32 V against 1%). The open items that CI prints (`signoff/pending`) give the
current state of every row that is not met.

## Curves

The curves are drawn by `scripts/plots.py` (`make plots`) from the folders of by-hand `signoff
sim` runs of 2026-12-23 on the extracted core. `doc/plots/README.md` names the folder, corner
and date behind each one.

| curve | file |
|---|---|
| transfer in both modes, transistors against the model, tt | ![transfer](plots/transfer.png) |
| INL before and after the third-order correction, model at ff | ![INL](plots/inl.png) |
| spectrum of the precise tone after correction, model at ff | ![precise spectrum](plots/spectrum_precise.png) |
| spectrum of the fast tone after correction, model at ff | ![fast spectrum](plots/spectrum_fast.png) |
| ramp time (TIN high) against input | ![ramp](plots/ramp.png) |
| layout of the VTC core | ![vtc_core](plots/layout_vtc_core.png) |
| layout of the bias | ![bias](plots/layout_bias.png) |
| layout of the detector | ![detector](plots/layout_detector.png) |

## Area and power

| block | area (um2) | power at tt, fast mode, 0.1 V (uW) |
|---|---|---|
| VTC core (drawn) | 2277 | part of the analog total |
| bias (drawn) | 6454 | part of the analog total |
| detector (drawn) | 330 | part of the analog total |
| ring and dividers (schematic) | not drawn | part of the analog total |
| conversion control (routed, 597 cells) | 19670 (8312 of cells) | logic total |
| channel | | 693 in all (power bench) |

## Correction

The ramp is not linear in the input, and its offset holds the trip, the detector's delay and
the charge-sharing step. Fit a third-order polynomial from code to input on a slow ramp at your
corner, as the model bench does, and apply it to every word. With the correction the model
reads an offset within 0.01 %FS and a gain error within 0.02 % at every corner.

## Limits of the design

- The sink current changes by up to 2.1% between the start of the 0.1 V ramp and the trip at ff
  and 105 C with VDD at 1.32 V. The correction removes the bow that this leaves.
- Fast mode reaches 43.4 dB SNDR at ss, limited by the ring's step against the ramp, short of
  the 44 dB stretch goal. Precise mode reaches 50.8 dB, limited by noise.
- The offset follows VDD, so the supply must be quiet or measured.
- 0 V and VDD still convert in range, with VALID and without OVR. OVR and the clamp are reached
  only by inputs further out.
- The control is timed with the ring-rate clocks at twice the ring period at VDD = 1.32 V and
  -20 C (1.01 ns at the slow library, 0.73 ns at the fast), and its first counter stage has 14 ps
  of setup slack at the slow library.
- The whole of CI takes 106 minutes on 8 cores on revision ada62fe, longer than the 45 minutes
  asked (open item `speed`).
