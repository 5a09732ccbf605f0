# Array layout

bramp_array is drawn by layout/bramp_array.py in KLayout Python from the kit's pmosHV PCells (library SG13_dev, model sg13_hv_pmos), and `make layout` writes build/layout/bramp_array.gds. Every device keeps the fingers of the schematic: sources of 0.5 by 8 µm, cascodes of 0.5 by 1 µm, and single-finger switches of 1 µm (unary and 16 LSB cells) or 0.5 µm (1 to 8 LSB cells) by 0.45 µm.

![array](../plots/layout_array.png)

The picture is drawn by `make layout-plot` (doc/plots/layout.py) from the GDS, with diffusion, poly and Metal2 to Metal4. Metal1, contacts and fill are left out so that the straps stay readable.

## Floorplan

The sources are split into units of four fingers (one PCell each, 33.82 µm long), placed in a grid of 8 columns by 33 rows at a pitch of 35.0 µm by 8.0 µm. A ring of dummy units surrounds the grid, one column on each side and one row above and below. Each row has a wiring channel above its diffusion, and at its right end a tail region that holds the cascode and switch pair of one unary cell, or of the 1 to 8 LSB cells in the centre row. A vertical Metal3 channel between the grid and the tail regions joins the rows of each cell.

| Region | Content |
|---|---|
| grid, 8 x 33 units | 1020 source fingers of the cells, 8 spare units, the 4, 2 and 1 LSB fingers in the centre |
| dummy ring | one unit at each end of every row, and two full rows |
| channel | one Metal3 line for each cell whose units lie in more than one row (32 lines) |
| tail regions | one cascode (one PCell, as many fingers as the cell's source) and two switches for each cell |
| straps | vbp on the left, vcp, out and dump on the right, Metal3, 1 µm wide |
| avdd mesh | Metal3 straps at both ends of the rows and over every gap between grid columns, Metal4 buses along the top and bottom edges |

The drawn array measures 444.9 µm by 279.4 µm.

## Common centroid

A unit at column c and row r has its twin at column 7 - c and row -r, with row 0 in the middle, so every cell's fingers have their centroid at the array centre. The script checks this for every cell and stops if a centroid is more than 0.01 µm away.

| Cell | Source fingers | Units | Placement |
|---|---|---|---|
| unary0 to unary30 | 32 | 8 | rows p and -p, four units in each, in alternate columns |
| binary4 (16 LSB) | 16 | 4 | centre row, columns 0, 1, 6 and 7 |
| binary3 (8 LSB) | 8 | 2 | centre row, columns 2 and 5 |
| binary2, binary1, binary0 (4, 2, 1 LSB) | 4, 2, 1 | | centre row, columns 3 and 4 in the order 4 2 1 2 4 (fingers 2, 1, 1, 1, 2) |

Each row pair p = 1 to 16 holds two unary cells, one in columns 0, 2, 4 and 6 of row p and the other in columns 1, 3, 5 and 7. Row pair 16 holds only one, and its other eight units are spares. Common centroid cancels linear gradients. The quadratic part of a gradient still grows with p, so the thermometer lines are given to the row pairs in an order that keeps the running sum of p squared, less its mean, close to zero as the code rises.

## Dummies, ties and straps

Every dummy unit has its gate, source and drain on avdd. LVS drops these shorted devices, and so does the merging step described below, so the schematic has no dummies.

The well is avdd. Every row has an n-tap strip 1 µm tall, 1.8 µm above its diffusion along its whole length, contacted every 4 µm where the risers leave room, because the kit's latch-up rules ask for P+ diffusion within 20 µm of a tie and for no tie diffusion more than 6 µm from a contact. The strip is taller than a tie needs so that the diffusion density is met with less fill.

| Net | Drawn as |
|---|---|
| vbp | Metal1 gate bar under each unit, Metal2 rail along each row, Metal3 strap on the left |
| vcp | Metal1 gate bar under each cascode, Metal2 rail in each tail region, Metal3 strap |
| avdd | Metal1 risers from the sources and ties, Metal2 rail along the top of each row, the mesh below |
| source drain of each cell | Metal2 track in each of its rows, Metal3 line in the channel, to its cascode |
| tail of each cell | Metal2 track from the cascode's drains to both switches |
| out, dump | Metal2 track in each tail region, Metal3 straps on the right |
| sw0 to sw35, swb0 to swb35 | Metal1 pad on each switch's gate |

Every port is labelled in the top cell (Metal4 for avdd, Metal3 for vbp, vcp, out and dump, Metal1 for the switch gates).

## avdd

Every cell is steered to out or to dump, so the array draws its full scale of 250 µA from avdd at every code and the drop is static. The source gates sit on vbp, which the bias cell sets against avdd at the pins, so a drop at a source contact lowers that source's current by gm/Id times the drop.

Each row's 0.6 µm Metal2 avdd rail is fed through Via2 from a Metal3 strap at each end (1 µm wide with 2 vias on the left, 2 µm with 4 on the right) and from a 6 µm Metal3 strap over each of the nine gaps between grid columns (8 to 12 vias, none on a riser's Via1). The eleven straps run the full height and are joined by Via3 arrays to two 4 µm Metal4 buses along the top and bottom edges. Each bus is an avdd pin, and the top level must connect both. The mesh is the same about every grid column, so it adds no gradient of its own across the grid.

Extraction here is capacitance only, so no simulation sees the drop. layout/avdd_drop.py estimates it from the network that layout/bramp_array.py writes beside the GDS (build/layout/bramp_array.avdd.json): every wire as drawn, every via group with its count, every source contact with the fingers that it feeds, and the pins. Each wire is cut into resistors at the points where vias, contacts and pins land, with the kit's sheet resistance (Metal2 to Metal4 0.088 Ω/sq typical, 0.103 Ω/sq high) and 9 Ω (high 20 Ω) a via, from its extraction tech file. Each finger draws one LSB (0.244 µA). The estimate takes each cell's mean drop over its source contacts, the 10-bit transfer with the thermometer lines in their drawn order, and INL and DNL against the endpoint line. The Metal1 risers and Via1 are the same at every contact and are left out. `make layout` prints the estimate.

gm/Id of a unary source is measured by the array bench, which raises vbp by 1 mV against avdd (`signoff sim signoff/bramp_array.toml array --corner tt,ss_cold,ff_hot --schematic --samples 0`, figure unary_gm_over_id): 3.84 /V at tt, 4.38 /V at ss_cold and 3.47 /V at ff_hot. With the pins fed along their whole length, or at one point in the middle of each bus (the worse case):

| gm/Id (1/V) | sheet and vias | fed at | drop (mV) | spread of unary mean drops (mV) | INL (LSB) | DNL (LSB) | full scale (%) |
|---|---|---|---|---|---|---|---|
| 3.84 | typical | whole pins | 0.003 to 0.019 | 0.013 | 0.0024 | 0.0016 | -0.005 |
| 3.84 | typical | pin centres | 0.023 to 0.077 | 0.014 | 0.0026 | 0.0017 | -0.022 |
| 4.38 | high | whole pins | 0.005 to 0.024 | 0.016 | 0.0031 | 0.0021 | -0.008 |
| 4.38 | high | pin centres | 0.034 to 0.095 | 0.016 | 0.0034 | 0.0023 | -0.031 |

The drop costs at most 0.0034 LSB of INL and 0.0023 LSB of DNL, against an allowance of 0.05 LSB, and lowers full scale by at most 0.031 %, against 0.25 %. The trim search removes that shift with the rest of the gain error, and it uses 0.2 % of the ±15 % trim range. The unary cells' errors from the drop lie within ±0.005 %.

## Fill

The array fills itself, so that the kit's density rules pass on the block alone and no chip-level fill lands in the matched grid. Fill is drawn on the kit's filler layers (datatype 22), which Magic reads as fill and leaves out of extraction, so it adds no device, node or capacitor to the netlist. Each layer's fill is a lattice of tiles with the grid's column pitch (35 µm, or a fifth or a quarter of it) and row pitch (8 µm, or a third of it), centred on the array centre, and is cut back from the drawn shapes by the kit's filler spacings. Diffusion and poly fill keep 1.1 µm from every gate, contact and implant edge, and Metal1 and Metal2 fill keep 0.3 µm outside the devices' p+ implant, so no fill lies over a channel below Metal3.

| Layer | Tile (µm) | Kept out of | Density, drawn with fill (rule) |
|---|---|---|---|
| Activ | 4.4 by one row's free band | 0.42 µm of diffusion, 1.1 µm of contacts, poly and poly fill, 1.1 µm inside the well | 36.91 % (35 to 55 %) |
| GatPoly | 1.4 by 1.4, one above each unit's middle | 1.1 µm of diffusion, poly, contacts and p+ implant | 15.45 % (at least 15 %) |
| Metal1 | 4.4 by 2.07 | 0.42 µm of Metal1, the devices' implant and 0.3 µm | 38.08 % (35 to 60 %) |
| Metal2 | 4.0 by 2.07 | 0.42 µm of Metal2, the devices' implant and 0.3 µm | 43.45 % (35 to 60 %) |
| Metal3 | 3.0 by 1.47 | 0.42 µm of Metal3 | 42.22 % (35 to 60 %) |
| Metal4 | 3.6 by 1.8 | 0.42 µm of Metal4 | 49.59 % (35 to 60 %) |
| Metal5 | 3.6 by 1.8 | 1 µm about the avdd buses | 46.74 % (35 to 60 %) |
| TopMetal1, TopMetal2 | 5 by 5 | 3 µm about the avdd buses | 32.18 % each (25 to 70 %) |

The densities are those of the kit's density deck in `signoff run signoff/bramp_array.toml`, whose cell sets `density = true`. The deck judges the block's own extent, and its 800 µm windows are clipped to the block, so every window rule is the global rule here. Diffusion and poly fill are identical in every grid position of an active unit, and differ only in the dummy column at the right and the dummy row at the top, where the well's edge and the channel cut the lattice. Metal fill differs between rows where the rows' tracks differ. So every unit and its twin across the centre see the same diffusion and poly around them, and every cell's centroid is kept.

The top level must keep its own fill out of the block's outline, and must reach the avdd pins through the bands above the two buses, which Metal5 and the top metals leave clear. It must not route over the array on Metal5, TopMetal1 or TopMetal2 without removing the fill there.

"DRC 0" in this configuration means: no violation in the kit's KLayout decks for the front end, the back end and the extra rules (recommended rules included), and no density rule missed. signoff does not run the antenna rules. The kit's antenna deck, run by hand on the same GDS (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc -rd input=build/layout/bramp_array.gds -rd threads=1`), finds no violation.

## Extraction

Magic extracts every finger as its own device: 2494 devices (1399 source fingers, 376 of them dummies, 1023 cascode fingers and 72 switches) against the schematic's 144. The array's own configuration, signoff/bramp_array.toml, simulates that netlist, so its matching row sees one mismatch draw a finger, as the silicon has. In the kit's mismatch model the threshold and mobility terms of a merged device equal those of its fingers drawn apart, but the width and length terms do not shrink with the finger count, so a merged device understates the mismatch.

The whole-circuit benches of signoff/bramp.toml could not run on the per-finger netlist in time (the power bench took 1707 s against 297 s, and two linearity runs at tt did not finish within 30 minutes). `make extracted` therefore runs `signoff extract` and layout/merge_fingers.py, which merges fingers with the same model, gate, bulk, length and pair of source and drain nets into one device (widths, finger counts, areas and perimeters summed). It compares lengths and sizes as numbers, drops only devices whose four terminals are one port of the cell, prints every drop, and copies every capacitor. On this array it drops the 376 dummy fingers on avdd. The merged netlist is signoff/bramp.toml's extracted array, so those benches simulate 144 devices, one instance a cell as in the schematic.

The mesh adds wiring capacitance and the fill adds none:

| Merged netlist | Before the mesh and fill | With them |
|---|---|---|
| devices | 144 | 144 |
| nodes | 150 | 150 |
| capacitors | 1477 | 1508 |
| wiring capacitance, all nets | 7.66 pF | 7.88 pF |
| on vbp, vcp, out, dump | 3.66, 0.63, 0.12, 0.16 pF | 3.67, 0.58, 0.12, 0.16 pF |

## Results

| Figure | Value | Run |
|---|---|---|
| DRC errors (kit decks), density rules missed | 0, 0 | `signoff run signoff/bramp_array.toml` |
| LVS | 144 devices and 77 ports match | same run |
| area | 1.2431e5 µm² (444.9 µm by 279.4 µm) | same run, bramp_array.area_um2 |
| wiring capacitance of Magic's netlist | 7881 fF | same run, bramp_array.wiring_fF |
| unary current spread, sigma over mean (limit 0.42 %) | 0.162 to 0.214 % over 4 samples at tt, 0.187 % rms | same run, row unary_matching, Magic's per-finger netlist |
| gm/Id of a unary source at tt | 3.83 to 3.85 /V | same run, array bench, unary_gm_over_id |
| layout fault cascode_gate_unstrapped | caught by LVS | same run |
| dnl at tt, 8 samples | 0.120 to 0.218 LSB | `signoff sim signoff/bramp.toml linearity --corner tt`, merged netlist |
| inl at tt, 8 samples | 0.160 to 0.476 LSB | same run |
| ramp fit error at tt | 0.0577 LSB | `signoff sim signoff/bramp.toml ramp --corner tt`, merged netlist |

The mesh and fill left the linearity bench's figures unchanged to the last digit, and moved the ramp's fit error from 0.0572 to 0.0577 LSB. Run side by side on the netlists before and after, each with one ngspice thread on a loaded machine, the linearity bench took 58 and 59 s and the ramp bench 498 and 487 s, so the merged netlist costs the whole-circuit benches no time.

The limit of unary_matching is the one-sigma current mismatch of a unary source that the architecture's matching budget allows at ss_cold (2.3 %·µm over the square root of 30 µm²). The array bench (benches/array.sp) holds out and dump at 0.5 V, drives vbp from a cascoded diode of a quarter unary cell and vcp from a copy of the bias cell's self-cascode, each through 5 kΩ, and steers one unary cell at a time to out in a DC sweep. It then steers unary0 to out and raises vbp by 1 mV for gm/Id.
