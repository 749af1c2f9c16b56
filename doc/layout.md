# Layout

The drawn blocks of spotvolt are written as Magic Tcl scripts that place the PDK's own device
generators and route by hand. The VTC core, the bias and the detector are drawn. The detector's
layout is a row of pmos devices over a row of nmos devices, with a metal3 routing channel between
the gate contacts of both rows.

![Detector layout](img/detector_layout.png)

## Building

You build every drawn block with `make layout`, which runs each script in Magic with the kit's
startup file and writes build/layout/CELL.gds. The bias script first needs its two rppd
resistors, which layout/bias_resistors.py makes with the kit's PCells into
build/layout/bias_resistors.gds; `make layout` runs it first. GDS files are build products and are not
committed. You sign the detector off on its own with `signoff run signoff/detector.toml`, which
runs the KLayout DRC, the Magic and netgen LVS, the extraction and the delay bench at the three
corners. `make signoff` builds the layouts first.

| Command | What it does | Time |
|---|---|---|
| `make layout` | draws the VTC core, the bias and the detector into build/layout/ | 4 s |
| `signoff extract signoff/detector.toml detector` | extracts the layout and matches it against the schematic | 2 s |
| `signoff run signoff/detector.toml` | DRC, LVS, extraction and the delay row at tt, ss and ff | 12 s |
| `make pwell-proof` | the isolated p-well proof below | 25 s |
| `klayout -zz -rd cell=detector -r layout/block_image.py` | renders the image above | 4.5 s |
| `signoff run signoff/vtc_core.toml` | DRC, LVS, extraction and the DCG drop row of the VTC core at tt, ss and ff | 14 s |
| `klayout -zz -rd cell=vtc_core -r layout/block_image.py` | renders the VTC core image | 4.2 s |
| `signoff run signoff/bias.toml` | DRC, LVS, extraction and the flatness row of the bias at tt, ss and ff | 6 s |
| `klayout -zz -rd cell=bias -r layout/block_image.py` | renders the bias image | 4 s |
| `make sink-probe` | prints the operating point of every sink path device at the trip (below) | 12 s |

## Detector

Each column holds one pmos over one nmos that share their gate net, so one metal1 strip joins
the two gate contacts across the channel. Drains that leave a column jog outwards on metal2 and
run vertically to the channel, where a via2 drops them onto the metal3 track of their net. Every
track carries several short nets side by side. Sources go straight up to the VDD rail or down to
the VSS rail on metal1, above the n-well tap and below the substrate tap. The series nodes of the
NAND stacks (set_s0, setq_s0, clr_s0 to clr_s2) are joined on metal1 between neighbouring nfets
and never reach the channel.

The columns run along the trip path first (trip inverter, second stage, reset side of the latch,
TIN driver), then the set side and the START pulse chain. The trip inverter keeps its two fingers
with a shared drain. The second stage and the latch's trip-side pull-up are mirrored, with their
rails towards the trip inverter, so that the trip_b lane runs between rails and not beside trip's
track. Because trip_b swings against trip, a lane beside it counts its coupling about twice. The
drain lanes of the TIN driver and the latch columns on the trip path sit 0.5 um from their gate
strip instead of 0.2 um, and trip, trip_b and qb have tracks beside nets that hold still while
they switch. The script stops with an error if two nets would share a lane or a column's gates do
not line up.

| Port | Layer | Place |
|---|---|---|
| x | metal3 | left edge |
| start | metal3 | right edge |
| stop | metal3 | right edge |
| tin | metal3 | on its track, near the middle |
| vdd | metal1 | top rail |
| vss | metal1 | bottom rail |

The schematic no longer holds the 15 fF wire estimate on TIN, because LVS refuses ideal elements.
The device sizes and their as, ad, ps and pd are those of the schematic.

## Results

The detector testbench drives X from VDD with a falling ramp of 38.1 mV/ns (80 uA into 2.1 pF),
raises START after 1 ns with 100 ps edges at the logic supply, and loads TIN with 25 fF for the
ring input and its wire. It finds the trip voltage with a DC sweep of X, at the point where trip_b
crosses VDD/2, and prints the delay from X crossing that voltage to TIN falling through VDD/2. The
row holds the delay to 1 ns at every corner.

| Corner | trip_v (V) | delay_ns, schematic | delay_ns, extracted |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.493 | 0.521 | 0.574 |
| ss, 1.08 V, -20 C | 0.474 | 0.852 | 0.952 |
| ff, 1.32 V, 105 C | 0.515 | 0.375 | 0.408 |

The extracted figures are from `signoff run signoff/detector.toml` on 2026-12-22 at 21:10, and the
schematic figures from `signoff sim signoff/detector.toml detector --schematic` at each corner at
21:11.

| Check | Result |
|---|---|
| DRC, KLayout deck of the PDK | zero errors |
| LVS, Magic and netgen | match |
| Area | 329.5 um2 (28.6 um by 11.8 um) |
| Extracted wiring | 35.4 fF |

The extracted wiring adds about 100 ps to the delay at ss, mostly on trip, which the weak pfet of
the trip inverter charges, and on trip_b and qb. The first drawing, with the trip_b lane beside
trip's track, the latch pull-up at 1.5 um and the TIN pull-down at 1.5 um, read 1.023 ns at ss.

## Isolated p-well

Three nfets of the design have their bodies off VSS. The proof draws one sg13_lv_nmos (w = 2 um,
l = 0.3 um) with the generator's p-tap ring, over a buried n-layer (nBuLay, Magic's dnwell) whose
edge is covered by a closed n-well ring with its own tap. This is the isolated p-well that the
kit's LVS deck derives as nBuLay inside the holes of the n-well. The ring is 1.6 um wide and the
drawn dnwell ends under its middle, although Magic writes the nBuLay under the whole ring. The
nearest p-well diffusion keeps 0.8 um from the ring. The body (b), the ring (iso), drain, source
and gate are labelled ports.

`make pwell-proof` repeats these steps and stops at the first that fails:

1. Magic draws the cell from layout/pwell_proof.tcl, writes build/layout/pwell_proof.gds and
   extracts it flat into build/layout/pwell_proof.spice.
2. The extracted nfet must have b, not the substrate, as its body terminal.
3. The kit's KLayout DRC runs on one thread (`run_drc.py --mp=1 --density_thr=1 --no_density`)
   and must report no item.
4. netgen, with the kit's setup file, matches the extraction against a one-device schematic
   whose body is its own port b, and must report neither a mismatch nor a property error.

All four steps pass. The extracted device reads `X0 s g d b sg13_lv_nmos ... w=2u l=0.3u`, so
Magic keeps the isolated body apart from VSS. The DRC reports zero errors. Its density rules
are left out, since they apply only to a finished tile. netgen reports that the circuits match uniquely. The
ring net iso connects to no device, so the level above must tie it to VDD.

## VTC core

![VTC core layout](img/vtc_core_layout.png)

C1 and C2 are eight separate 250 fF cap_cmim units (12.9 um square) in two rows of four, placed
ABBA over BAAB, where A is a C1 unit and B a C2 unit. X is the top plate of every unit, and
TopMetal1 straps along each row and one down the middle join the top plates. Every unit lies on
the edge of the array, and each capacitor has two corner units and two inner units, so both see
the same edges and no dummy unit is drawn. The bottom plates stay on metal5. The inner pair of
each row is joined across its gap, two bars in the gap between the rows tie each corner C2 unit
to its inner neighbour above, and a metal5 ring 0.8 um outside the array carries VDD to the
corner C1 units at the top and the inner pair at the bottom. X comes down through a metal5
island in the middle of the row gap, clear of every plate, and no via4 lands on a bottom plate.

Every device sits under the lower row, with metal1 to metal4 only. The local buffers and the NOR
form a strip like the detector's, whose output tracks run on under the switches to their gates.
MPCH, MDCGP and the isolated p-well of MDCG and MDUM follow to the right. Each switch has its
source and drain columns strapped on metal3 and a tap row above it. MPCH's n-well is tapped to
VDD, MDCGP's n-well to X, and the p-well of MDCG and MDUM to ISINK. The p-well is built as in the
isolated p-well proof below, with its n-well ring tied to VDD inside the block. X runs on a 1 um
metal3 bus under the island, ISINK on a 0.8 um metal4 bus over the switches and VDD on a metal4
bus that meets the ring at both ends. The device sizes are those of the schematic. The schematic
no longer holds the wire estimates on X and C2B (CWX, CWB and CWN), because LVS refuses ideal
elements.

The sink current (80 uA in fast mode) runs from the top plates through TopMetal1, the island,
the X bus and the drops of MDCG and MDCGP, and leaves through the ISINK bus. No via on that path
is a single cut. The island holds four TopVia1 cuts, eight via4 cuts and four via3 cuts, the
p-well tap of MDCG reaches the ISINK bus through six cuts on each of via1 to via3, MDCGP's n-well
tap reaches its X drop through four, and MDCGP's ISINK strap reaches the bus through three via3
cuts. The drops of the two switches are 0.6 um wide. The table gives the resistance from the
TopVia1 cuts to the ISINK port through MDCG, without the devices, with the kit's typical values
from its Magic extraction rules (metal3 and metal4 88 mOhm per square, via1 to via4 9 Ohm per
cut, TopVia1 2.2 Ohm per cut). The extraction holds capacitance only, so dcg_drop does not see
this resistance, and the drop at 80 uA must be added to the figures below.

| Part | Before | Now |
|---|---|---|
| TopVia1 | 1 cut, 2.2 Ohm | 4 cuts, 0.55 Ohm |
| via4 and via3 from the island to the X bus | 1 cut each, 18 Ohm | 8 and 4 cuts, 3.4 Ohm |
| metal3 X bus to the MDCG drop | 0.4 um by 3.3 um, 0.73 Ohm | 1 um by 3.7 um, 0.33 Ohm |
| metal3 drop of MDCG | 0.3 um by 8.0 um, 2.4 Ohm | 0.6 um by 8.0 um, 1.2 Ohm |
| via1 to via3 from the p-well tap to the ISINK bus | 1 cut each, 27 Ohm | 6 cuts each, 4.5 Ohm |
| metal4 ISINK bus to the port | 0.4 um by 29.9 um, 6.6 Ohm | 0.8 um by 29.9 um, 3.3 Ohm |
| Total, and the drop at 80 uA | 57 Ohm, 4.6 mV | 13 Ohm, 1.1 mV |

The isolated p-well of MDCG and MDUM forms a junction with its n-well ring and buried layer on
VDD. The kit's isolbox model gives 34 to 44 fF for the drawn well, from 1.0 V to 0.1 V of
reverse bias at tt. The kit's Magic extraction rules hold no such device, so neither the
extraction nor LVS can carry it. It is placed as a 44 fF capacitor from ISINK to VDD beside the
core in spice/spotvolt_analog.spice and in the front ends of the vtc and noise testbenches,
which instantiate the core directly.

| Port | Layer | Place |
|---|---|---|
| x | metal3 | right edge, level with the row gap |
| c2b | metal4 | left edge, level with the row gap |
| pch_b, dcg, tin | metal3 | left edge, on the strip's tracks |
| isink | metal4 | right edge |
| vdd, vss | metal1 | left edge, on the strip's rails |

The testbench sinks 80 uA from ISINK with DCG and PCH_B at the logic supply, TIN at VDD and C2B
at 0 V, and sweeps X from 0.45 V to VDD - 0.05 V. It prints the largest drop from X to ISINK
(dcg_drop_mv), which the row holds to 50 mV. A second core with DCG open and X held through
1 GOhm takes an AC run at 1 MHz from C2B and prints the share, C2 / (C1 + C2 + the rest of X).

| Corner | dcg_drop_mv, schematic | dcg_drop_mv, extracted | share, schematic | share, extracted |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 25.17 | 25.17 | 0.4904 | 0.4849 |
| ss, 1.08 V, -20 C | 49.18 | 49.18 | 0.4911 | 0.4860 |
| ff, 1.32 V, 105 C | 18.70 | 18.70 | 0.4874 | 0.4815 |

The extracted figures are from `signoff run signoff/vtc_core.toml -j 3` at 07:24 on 2026-12-23.

| Check | Result |
|---|---|
| DRC, KLayout deck of the PDK | zero errors |
| LVS, Magic and netgen | 26 devices and 8 ports match |
| Area | 2276.9 um2 (63.6 um by 35.8 um) |
| Extracted wiring | 129.0 fF, of which 45.5 fF on X |

The drop is set by the devices alone, because only capacitance is extracted. It stays 0.8 mV
inside the row at ss, and the 1.1 mV of the wiring above leaves 0.3 mV less than that. The share
at tt puts about 81 fF on X beyond the eight units on the extracted layout against 40 fF on the
schematic, within the 100 fF budget. Of the 45.5 fF of wiring on X, 15.7 fF goes to VDD and
9.6 fF to C2B. The array sets the area, and the devices fill
less than half of the space under it.

## Bias

![Bias layout](img/bias_layout.png)

The bias is a first cut that matches its schematic and passes the kit's DRC. From the bottom up
it holds the 40 um rppd resistor that lifts the cascode gate line, the MOS capacitors of that line and
of the timer, the gate filter's four MOS capacitors beside its 12 um rppd resistor, the mirror row,
the cascode row, the enable and mode logic (nfets, then pfets) and the bypass switch of the filter.
Routing channels of metal2 lanes over metal1 tracks run between the rows, and spines on the left
carry the nets between channels. The mirror row places its units in the pattern D B B A B R B A B B
D about the reference unit R, where A is a unit steered to ISINK in both modes, B a unit steered
in fast mode only and D a dummy tied off to VSS; the cascode row repeats the pattern above it. The
device sizes and their as, ad, ps and pd are those of the schematic.

The mirror units are 8 um by 4 um and the cascode units 8 um by 0.5 um. The wide mirror units
need about 0.23 V of drain voltage at ff and 105 C, against 0.32 V for the 3 um units of the
first cut, and RC sets the mirror drains about 30 mV above that. The cascodes keep the rest of
the ISINK voltage down to the trip.

The bias testbench sinks the bias current through ISINK from 0.45 V to VDD - 0.05 V in each mode
and prints the largest change in % of the current at VDD - 0.05 V, which its row holds to 1.5%.
The figures are from `signoff run signoff/bias.toml -j 3` at 07:24 on 2026-12-23, on the extracted
layout.

| Corner | fast flat_pct | precise flat_pct |
|---|---|---|
| tt, 1.2 V, 27 C | 0.881 | 0.862 |
| ss, 1.08 V, -20 C | 0.806 | 0.748 |
| ff, 1.32 V, 105 C | 1.026 | 1.043 |

| Check | Result |
|---|---|
| DRC, KLayout deck of the PDK | zero errors |
| LVS, Magic and netgen | match |
| Area | 6453.6 um2 (75.6 um by 85.9 um) |
| Extracted wiring | 500.5 fF |

The area is twenty times the 300 um2 of the plan, because the MOS capacitors of the reference, the
timer and the gate filter (about 6.7 pF in all) and the mirror units were drawn as they are, with
routing channels between rows. Nothing was placed under another block.

## Sink path operating point

`make sink-probe` runs the first 0.1 V conversion of the vtc testbench in fast mode and the
second in precise mode, with the extracted core, bias and detector and the isolbox capacitor, and
prints the sink current at a tenth into the ramp and at the trip (where the detector's second
stage crosses VDD/2), as the vtc testbench takes them. For every sink path device it prints the
region, Vds, the model's saturation voltage (Vdsat), Vgs, Vth and the drain current at both
instants. PROBE_CORNER (tt, ss or ff), PROBE_SUPPLY and PROBE_SOURCE (extracted or schematic) pick
the run, and the decks and logs stay in build/probe/. The probe is not part of CI.

## Planted layout fault

tests/faults/vtc_core_via_missing.patch, a deliberate test bug, leaves out the via1 that joins the
dummy's drain strap to the metal2 pad beside the n-well ring of the VTC core. signoff/vtc_core.toml
lists it as a fault whose LVS must fail, and `signoff run signoff/vtc_core.toml -j 3` at 07:24 on
2026-12-23, on the layout with the via arrays, reported the fault caught: the layout then has 16
nets against 15, with the dummy's drain alone.
