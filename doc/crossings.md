# Corner crossings and mismatch

The three sign-off corners tie slow transistors to the low supply and the cold end, and fast
transistors to the high supply and the hot end. The specification's ranges (1.08 to 1.32 V,
-20 to 105 C and the PDK's passive corners) allow other combinations, and its section
"Corners, instances" asks for the block benches to be run once at those crossings outside CI.
Two make targets do this with `signoff sim`, and CI runs neither of them.

## Running

| Command | What it runs | Wall time |
|---|---|---|
| `make crossings` | vtc, ring and noise once at each of the five crossings below | 6 min |
| `make mismatch` | vtc and ring on 8 mismatch samples at tt | 9 min |

Both targets build the netlists, layouts and merged extractions first. Two ngspice runs go at
once, and you can change that with `CROSSING_JOBS=N`. The times above were taken on 2026-12-22
at 22:59 with both targets running at once and nothing else on the 8 cores.

The configurations are tests/crossings/crossings.toml and tests/crossings/mismatch.toml. They
include tests/crossings/channel.toml, which holds the same library, drawn cells, options and
benches as signoff/spotvolt.toml but not its locked include, because that would add the three
sign-off corners. Every row is a stretch row without a limit, so the targets print each figure
and judge nothing. You compare the figures with the rows yourself, as below.

`make crossings` writes to build/crossings/corners and `make mismatch` to
build/crossings/mismatch. Each target prints spec/values.csv, and the mismatch target also
prints spec/table.md with the least and greatest sample of each figure. A failed run makes
the target exit non-zero. Note that signoff then leaves every row of that bench out of
values.csv, so the figures of its other runs are only in the lines that `signoff sim` prints
for each run.

## Crossings

| Crossing | Transistors | VDD | VDDD (vdig) | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 1.08 V | 105 C | bcs |
| ss_fast_passives | ss | 1.2 V | 1.2 V | 27 C | bcs |
| ff_slow_passives | ff | 1.2 V | 1.2 V | 27 C | wcs |
| ff_low_logic | ff | 1.32 V | 1.08 V | 105 C | bcs |

The HBT corner follows the passives, but the channel contains no HBT.

## Netlists

The vtc and noise testbenches simulate the extracted layouts of vtc_core, bias and detector
(capacitance only, from Magic, with the units drawn for matching merged into one device each by
`make merged`) with the schematic of input_switch. The ring testbench simulates
the tdc_ring schematic with the PDK's standard cells. signoff labels every row "measured on the
schematic", because part of each netlist is a schematic.

## Results

The figures come from one run of `make crossings` and one of `make mismatch`, both started at
01:16 on 2026-12-23 on the circuit committed with this file, with the drawn blocks' parallel
units merged. The crossings run of 22:59 on 2026-12-22, on Magic's netlists, read the same
noise and ring figures and vtc figures within 0.03 %FS, 0.01 ns and 0.01 % of these. The merged
devices draw their mismatch as one device each, so the samples below differ from that run's.

| Figure | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives | ff_low_logic |
|---|---|---|---|---|---|
| noise.detector_mv | 0.2762 | 0.4039 | 0.3273 | 0.317 | 0.4074 |
| noise.fast_detector_mv | 0.2762 | 0.4039 | 0.3273 | 0.317 | 0.4074 |
| noise.fast_input_mv | 0.5318 | 0.5855 | 0.5474 | 0.5337 | 0.6312 |
| noise.fast_ktc_mv | 0.0867 | 0.1194 | 0.1057 | 0.0945 | 0.1194 |
| noise.fast_sink_mv | 0.4461 | 0.4067 | 0.4258 | 0.4187 | 0.4671 |
| noise.fast_worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| noise.input_mv | 0.5265 | 0.5821 | 0.5462 | 0.5308 | 0.6301 |
| noise.ktc_mv | 0.0867 | 0.1194 | 0.1057 | 0.0945 | 0.1194 |
| noise.sink_mv | 0.4398 | 0.4017 | 0.4243 | 0.4152 | 0.4656 |
| noise.worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| ring.divider_errors | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| ring.fall_ps | 51.1337 | 56.0095 | 64.3343 | 44.9003 | 40.5755 |
| ring.hold_mv | 660.0 | 539.988 | 599.998 | 599.999 | 659.988 |
| ring.rise_ps | 49.9221 | 50.9216 | 62.8552 | 42.334 | 37.1907 |
| ring.step_ps | 50.5142 | 53.4568 | 63.5976 | 43.6242 | 38.9122 |
| vtc.detector_input_ua | -2.1678 | -2.1068 | -2.344 | -2.0987 | -2.3003 |
| vtc.headroom_mv | 308.461 | 207.731 | 242.552 | 274.015 | 359.721 |
| vtc.inl_pct | 0.1348 | 0.0747 | 0.1454 | 0.071 | 0.0626 |
| vtc.logic_shift_pct | 0.0091 | 0.0 | 0.0 | 0.0 | 0.0 |
| vtc.memory_pct | 0.0 | 0.011 | 0.0443 | 0.0272 | 0.0221 |
| vtc.precise_detector_input_ua | -0.6121 | -0.6377 | -0.652 | -0.623 | -0.6855 |
| vtc.precise_ramp_max_ns | 84.13 | 61.31 | 64.002 | 80.633 | 76.059 |
| vtc.precise_sink_change_pct | 0.8804 | 2.1584 | 0.9207 | 0.8818 | 1.1718 |
| vtc.ramp_max_ns | 21.855 | 16.227 | 17.012 | 20.907 | 19.708 |
| vtc.ramp_zero_ns | 23.22 | 17.346 | 18.134 | 22.273 | 20.82 |
| vtc.sink_change_pct | 0.7471 | 6.8 | 0.1737 | 1.3734 | 2.2798 |

The noise figures are estimates from .noise. Every run finished. At ff_hot_low and
ff_low_logic, VDDD is already 1.08 V, so the conversion with the phases at 1.08 V repeats the
first one and vtc.logic_shift_pct reads 0.

## Mismatch at tt

The 8 samples use the PDK's mismatch models at tt (1.2 V, 27 C) with signoff's fixed seeds.
The standard deviation is taken over the samples with n - 1.

| Figure | Least | Greatest | Standard deviation |
|---|---|---|---|
| vtc.inl_pct | 0.0932 | 0.1201 | 0.00879 |
| vtc.ramp_max_ns | 18.73 | 19.07 | 0.1210 |
| vtc.headroom_mv | 252.6 | 262.8 | 3.015 |
| vtc.memory_pct | 0 | 0.0198 | 0.00633 |
| vtc.sink_change_pct | 0.8826 | 0.9840 | 0.0327 |
| vtc.precise_sink_change_pct | 0.8780 | 0.9010 | 0.00737 |
| vtc.logic_shift_pct | 0 | 0.0303 | 0.01135 |
| ring.step_ps | 51.70 | 53.22 | 0.5593 |
| ring.divider_errors | 0 | 0 | not measured |

Every sample gave 0 divider errors. signoff reports no standard deviation for a figure that is
equal in every sample, so its row reads "not measured". An earlier run of this target, with the
sink's trip instant taken from a second, lone detector, read a 65.8% precise sink change in
sample 2, because that detector tripped a few mV away from the channel's own; it was a fault of
the testbench, which is mended.

## Rows missed

No row of the specification is missed at a crossing or in a sample. Linearity, the fast ramp at
either supply, the precise noise and the ring step all hold. The trip headroom is bound only at
ss, and it reads at least 207.7 mV at the crossings. These project rows are missed:

| Row | Limit | Figure | Where |
|---|---|---|---|
| sink_hold_fast | at most 1 % | 6.80 | ff_hot_low |
| sink_hold_fast | at most 1 % | 2.28 | ff_low_logic |
| sink_hold_fast | at most 1 % | 1.37 | ff_slow_passives |
| sink_hold_precise | at most 1 % | 2.16 | ff_hot_low |
| sink_hold_precise | at most 1 % | 1.17 | ff_low_logic |

They stand in `signoff/pending` under the rows sink_hold_fast and sink_hold_precise, which miss
at the sign-off corners too. The fast sink holds within 0.75 % at ss_cold_high and within 0.99 %
in every mismatch sample, and the precise sink within 0.91 % in every sample.

## Not run

- The transfer, startup, power and model benches were not run at the crossings.
- The crossings are single runs without mismatch, and the mismatch samples were taken at tt
  alone. Noise was not run with mismatch.
- The sf and fs transistor corners were not run.
- No crossing was run with `--schematic`, so the extracted blocks were not compared with their
  schematics here.
