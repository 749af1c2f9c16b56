# Corner crossings and mismatch

The three sign-off corners tie slow transistors to the low supply and the cold end, and fast
transistors to the high supply and the hot end. The specification's ranges (1.08 to 1.32 V,
-20 to 105 C and the PDK's passive corners) allow other combinations, and its section
"Corners, instances" asks for the block benches to be run once at those crossings outside CI.
Two make targets do this with `signoff sim`, and CI runs neither of them.

## Running

| Command | What it runs | CPU time | Wall time |
|---|---|---|---|
| `make crossings` | vtc, ring and noise once at each of the five crossings below | about 20 min | 11 min |
| `make mismatch` | vtc and ring on 8 mismatch samples at tt | about 20 min | 11 min |

Both targets build the netlists and layouts first. Two ngspice runs go at once, and you can
change that with `CROSSING_JOBS=N`. The times above were taken on 2026-12-22 with both targets
and three single-corner vtc runs sharing the 8 cores.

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
(capacitance only, from Magic) with the schematic of input_switch. The ring testbench simulates
the tdc_ring schematic with the PDK's standard cells. signoff labels every row "measured on the
schematic", because part of each netlist is a schematic.

## Results

The figures come from one run of `make crossings` and one of `make mismatch`, both started at
17:42 on 2026-12-22, after the vtc testbench took the sink's trip instant from the channel's own
detector (design failures). The circuit is the one committed with this file.

| Figure | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives | ff_low_logic |
|---|---|---|---|---|---|
| noise.detector_mv | 0.2616 | 0.3821 | 0.3106 | 0.2994 | 0.3851 |
| noise.fast_detector_mv | 0.2616 | 0.3821 | 0.3106 | 0.2994 | 0.3851 |
| noise.fast_input_mv | 0.5244 | 0.5706 | 0.5375 | 0.5234 | 0.6171 |
| noise.fast_ktc_mv | 0.0867 | 0.1194 | 0.1057 | 0.0945 | 0.1194 |
| noise.fast_sink_mv | 0.4462 | 0.4067 | 0.4258 | 0.4187 | 0.4672 |
| noise.fast_worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| noise.input_mv | 0.519 | 0.5671 | 0.5363 | 0.5205 | 0.6159 |
| noise.ktc_mv | 0.0867 | 0.1194 | 0.1057 | 0.0945 | 0.1194 |
| noise.sink_mv | 0.4398 | 0.4017 | 0.4243 | 0.4152 | 0.4656 |
| noise.worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| ring.divider_errors | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| ring.fall_ps | 51.1337 | 56.0095 | 64.3343 | 44.9003 | 40.5755 |
| ring.hold_mv | 660.0 | 539.988 | 599.998 | 599.999 | 659.988 |
| ring.rise_ps | 49.9221 | 50.9216 | 62.8552 | 42.334 | 37.1907 |
| ring.step_ps | 50.5142 | 53.4568 | 63.5976 | 43.6242 | 38.9122 |
| vtc.detector_input_ua | -1.9666 | -1.9766 | -2.1557 | -1.946 | -2.1379 |
| vtc.headroom_mv | 308.461 | 207.731 | 242.552 | 274.015 | 359.721 |
| vtc.inl_pct | 0.1369 | 0.0663 | 0.1344 | 0.0671 | 0.058 |
| vtc.logic_shift_pct | 0.0091 | 0.0 | 0.0 | 0.0 | 0.0 |
| vtc.memory_pct | 0.0 | 0.011 | 0.0221 | 0.0272 | 0.0331 |
| vtc.precise_detector_input_ua | -0.5646 | -0.5964 | -0.5971 | -0.5908 | -0.6579 |
| vtc.precise_ramp_max_ns | 84.175 | 61.341 | 64.043 | 80.668 | 76.093 |
| vtc.precise_sink_change_pct | 0.8897 | 2.176 | 0.9336 | 0.8885 | 1.133 |
| vtc.ramp_max_ns | 21.87 | 16.233 | 17.027 | 20.917 | 19.716 |
| vtc.ramp_zero_ns | 23.235 | 17.352 | 18.148 | 22.282 | 20.829 |
| vtc.sink_change_pct | 0.7629 | 6.8348 | 0.1998 | 1.3881 | 2.3008 |

The noise figures are estimates from .noise. Every run finished. At ff_hot_low and
ff_low_logic, VDDD is already 1.08 V, so the conversion with the phases at 1.08 V repeats the
first one and vtc.logic_shift_pct reads 0.

## Mismatch at tt

The 8 samples use the PDK's mismatch models at tt (1.2 V, 27 C) with signoff's fixed seeds.
The standard deviation is taken over the samples with n - 1.

| Figure | Least | Greatest | Standard deviation |
|---|---|---|---|
| vtc.inl_pct | 0.0847 | 0.1127 | 0.01076 |
| vtc.ramp_max_ns | 18.66 | 19.16 | 0.1706 |
| vtc.headroom_mv | 252.8 | 262 | 2.726 |
| vtc.memory_pct | 0 | 0.02 | 0.008348 |
| vtc.sink_change_pct | 0.8599 | 0.9645 | 0.03509 |
| vtc.precise_sink_change_pct | 0.8843 | 0.906 | 0.007647 |
| vtc.logic_shift_pct | 0 | 0.0101 | 0.005176 |
| ring.step_ps | 51.7 | 53.22 | 0.5593 |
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
| sink_hold_fast | at most 1 % | 6.83 | ff_hot_low |
| sink_hold_fast | at most 1 % | 2.30 | ff_low_logic |
| sink_hold_fast | at most 1 % | 1.39 | ff_slow_passives |
| sink_hold_precise | at most 1 % | 2.18 | ff_hot_low |
| sink_hold_precise | at most 1 % | 1.13 | ff_low_logic |

They stand in `signoff/pending` under the rows sink_hold_fast and sink_hold_precise, which miss
at the sign-off corners too. The fast sink holds within 0.77 % at ss_cold_high and within 0.97 %
in every mismatch sample, and the precise sink within 0.91 % in every sample.

## Not run

- The transfer, startup, power and model benches were not run at the crossings.
- The crossings are single runs without mismatch, and the mismatch samples were taken at tt
  alone. Noise was not run with mismatch.
- The sf and fs transistor corners were not run.
- No crossing was run with `--schematic`, so the extracted blocks were not compared with their
  schematics here.
