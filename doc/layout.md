# Layout

The drawn blocks of spotvolt are written as Magic Tcl scripts that place the PDK's own device
generators and route by hand. Only the detector is drawn so far. Its layout is a row of pmos
devices over a row of nmos devices, with a metal3 routing channel between the gate contacts of
both rows.

![Detector layout](img/detector_layout.png)

## Building

You build every drawn block with `make layout`, which runs each script in Magic with the kit's
startup file and writes build/layout/CELL.gds. GDS files are build products and are not
committed. You sign the detector off on its own with `signoff run signoff/detector.toml`, which
runs the KLayout DRC, the Magic and netgen LVS, the extraction and the delay bench at the three
corners. `make signoff` builds the layouts first.

| Command | What it does | Time |
|---|---|---|
| `make layout` | draws the detector into build/layout/detector.gds | 1.2 s |
| `signoff extract signoff/detector.toml detector` | extracts the layout and matches it against the schematic | 2 s |
| `signoff run signoff/detector.toml` | DRC, LVS, extraction and the delay row at tt, ss and ff | 12 s |
| `make pwell-proof` | the isolated p-well proof below | 25 s |
| `klayout -zz -r layout/detector_image.py` | renders the image above | 4.5 s |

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
with a shared drain. The drain lanes of the second stage, the TIN driver and the latch columns on
the trip path sit 0.5 um from their gate strip instead of 0.2 um, and trip, trip_b and qb have
tracks beside nets that hold still while they switch. Both changes cut the coupling from input to
output that slows the trip. The script stops with an error if two nets would share a lane or a
column's gates do not line up.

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
| tt, 1.2 V, 27 C | 0.493 | 0.533 | 0.622 |
| ss, 1.08 V, -20 C | 0.474 | 0.873 | 1.023 |
| ff, 1.32 V, 105 C | 0.515 | 0.387 | 0.449 |

| Check | Result |
|---|---|
| DRC, KLayout deck of the PDK | zero errors |
| LVS, Magic and netgen | match |
| Area | 300.9 um2 (28.6 um by 10.8 um) |
| Extracted wiring | 35.7 fF |

The delay row is not met at ss by 23 ps. The extracted wiring adds about 150 ps there, mostly on
trip, which the weak pfet of the trip inverter charges, and on trip_b and qb. You will need to
shorten the channel runs of these nets or give the trip path more drive to close the row.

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
