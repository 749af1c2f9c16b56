# Corner crossings and mismatch

The three sign-off corners tie slow transistors to the low supply and the cold end, and fast
transistors to the high supply and the hot end. The specification's ranges (1.08 to 1.32 V,
-20 to 105 C and the PDK's passive corners) allow other combinations, and its section
"Corners, instances" asks for the block benches to be run once at those crossings outside CI.
Two make targets do this with `signoff sim`, and CI runs neither of them.

## Running

| Command | What it runs | CPU time | Wall time |
|---|---|---|---|
| `make crossings` | vtc, ring and noise once at each of the five crossings below | 26.7 min | 13.4 min |
| `make mismatch` | vtc and ring on 8 mismatch samples at tt | 38.6 min | 19.5 min |

Both targets build the netlists and layouts first. Two ngspice runs go at once, and you can
change that with `CROSSING_JOBS=N`. The times above were taken on a loaded 8-core machine.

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

The vtc and noise testbenches simulate the extracted layout of vtc_core and detector
(capacitance only, from Magic) with the schematics of input_switch and bias. The ring testbench
simulates the tdc_ring schematic with the PDK's standard cells. signoff labels every row
"measured on the schematic", because part of each netlist is a schematic.

## Results

The figures come from one run of each target on commit 15e38b3, with uncommitted changes in
the working tree (among them the vtc and ring testbenches, the vtc post script, the bias
schematic, the vtc_core layout script and signoff/spotvolt.toml).

| Figure | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives | ff_low_logic |
|---|---|---|---|---|---|
| vtc.headroom_mv | 308.5 | 207.7 | 242.6 | (274.0) | 359.7 |
| vtc.ramp_max_ns | 21.745 | 16.055 | 16.936 | (20.712) | 19.420 |
| vtc.ramp_zero_ns | 23.113 | 17.178 | 18.060 | (22.082) | 20.535 |
| vtc.precise_ramp_max_ns | 83.298 | 60.247 | 63.280 | (79.513) | 74.544 |
| vtc.inl_pct | 0.1099 | 0.0695 | 0.1148 | none | 0.0565 |
| vtc.memory_pct | 0.0091 | 0.0000 | 0.0000 | none | 0.0110 |
| vtc.sink_change_pct | 0.7139 | 6.2044 | 0.5105 | none | 2.1157 |
| vtc.precise_sink_change_pct | 0.6856 | 1.9995 | 0.7792 | none | 1.0093 |
| vtc.detector_input_ua | -2.5764 | -2.2290 | -2.5047 | none | -2.4481 |
| vtc.precise_detector_input_ua | -0.6802 | -0.6127 | -0.7919 | none | -0.6964 |
| vtc.logic_shift_pct | 0.2178 | 0.0000 | 0.1438 | none | 0.0000 |
| ring.step_ps | 50.51 | 53.46 | 63.60 | 43.62 | 38.91 |
| ring.rise_ps | 49.92 | 50.92 | 62.86 | 42.33 | 37.19 |
| ring.fall_ps | 51.13 | 56.01 | 64.33 | 44.90 | 40.58 |
| ring.hold_mv | 660.0 | 540.0 | 600.0 | 600.0 | 660.0 |
| ring.divider_errors | 0 | 0 | 0 | 0 | 0 |
| noise.input_mv | 0.5034 | 0.5494 | 0.5213 | 0.5070 | 0.5985 |
| noise.fast_input_mv | 0.5076 | 0.5522 | 0.5246 | 0.5119 | 0.5979 |
| noise.sink_mv | 0.4271 | 0.3916 | 0.4145 | 0.4058 | 0.4558 |
| noise.fast_sink_mv | 0.4321 | 0.3955 | 0.4187 | 0.4119 | 0.4550 |
| noise.detector_mv | 0.2524 | 0.3672 | 0.2987 | 0.2894 | 0.3699 |
| noise.fast_detector_mv | 0.2524 | 0.3672 | 0.2987 | 0.2894 | 0.3699 |
| noise.ktc_mv | 0.0852 | 0.1170 | 0.1037 | 0.0929 | 0.1170 |
| noise.fast_ktc_mv | 0.0852 | 0.1170 | 0.1037 | 0.0929 | 0.1170 |
| noise.worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| noise.fast_worst_input_v | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |

The noise figures are estimates from .noise. At ff_slow_passives the vtc run stopped in its
third transient, the conversion with the control's phases at 1.08 V. ngspice reported "Timestep
too small" at 1.5455 us with trouble at node iref, so signoff voided the run and judged no vtc
figure there. The values in parentheses were printed by the deck before it stopped and are not
judged. At ff_hot_low and ff_low_logic, VDDD is already 1.08 V, so the conversion with the
phases at 1.08 V repeats the first one and vtc.logic_shift_pct reads 0.

## Mismatch at tt

The 8 samples use the PDK's mismatch models at tt (1.2 V, 27 C) with signoff's fixed seeds.
The standard deviation is taken over the samples with n - 1.

| Figure | Least | Greatest | Standard deviation |
|---|---|---|---|
| vtc.inl_pct | 0.0666 | 0.1014 | 0.0124 |
| vtc.ramp_max_ns | 18.532 | 19.037 | 0.188 |
| vtc.headroom_mv | 254.85 | 264.75 | 3.39 |
| vtc.memory_pct | 0.0000 | 0.0099 | 0.0046 |
| vtc.sink_change_pct | 0.8920 | 0.9662 | 0.0227 |
| vtc.precise_sink_change_pct | 0.7336 | 0.7583 | 0.0097 |
| vtc.logic_shift_pct | 0.1004 | 0.1577 | 0.0195 |
| ring.step_ps | 51.70 | 53.22 | 0.559 |
| ring.divider_errors | 0 | 0 | 0 |

Every sample gave 0 divider errors. signoff reports no standard deviation for a figure that is
equal in every sample, so its row reads "not measured".

## Rows missed

No row of the specification is missed at a crossing or in a sample. Linearity, the fast ramp at
either supply, the precise noise and the ring step all hold. The trip headroom is bound only at
ss, and it reads at least 207.7 mV at the crossings. These project rows are missed:

| Row | Limit | Figure | Where |
|---|---|---|---|
| sink_hold_fast | at most 1 % | 6.2044 | ff_hot_low |
| sink_hold_fast | at most 1 % | 2.1157 | ff_low_logic |
| sink_hold_precise | at most 1 % | 1.9995 | ff_hot_low |
| sink_hold_precise | at most 1 % | 1.0093 | ff_low_logic |
| logic_supply | at most 0.1 %FS | 0.2178 | ss_cold_high |
| logic_supply | at most 0.1 %FS | 0.1438 | ss_fast_passives |
| logic_supply | at most 0.1 %FS | 0.1004 to 0.1577 | tt, all 8 samples |

Both sink misses are at ff and 105 C with VDDD at 1.08 V, which in the vtc testbench also sets
the high level of DCG and the other phases. At ss_cold_high, with the phases at 1.32 V, the sink
holds within 0.72 %. Every vtc figure at ff_slow_passives is missing, because its run stopped.

## Not run

- The transfer, startup, power and model benches were not run at the crossings.
- The vtc run at ff_slow_passives was not repeated with other simulator options.
- The crossings are single runs without mismatch, and the mismatch samples were taken at tt
  alone. Noise was not run with mismatch.
- The sf and fs transistor corners were not run.
- No crossing was run with `--schematic`, so the extracted vtc_core and detector were not
  compared with their schematics here.
