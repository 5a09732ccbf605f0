# Array layout

bramp_array is drawn by layout/bramp_array.py in KLayout Python from the kit's pmosHV PCells (library SG13_dev, model sg13_hv_pmos), and `make layout` writes build/layout/bramp_array.gds. Every device keeps the fingers of the schematic: sources of 0.5 by 8 µm, cascodes of 0.5 by 1 µm, and single-finger switches of 1 µm (unary and 16 LSB cells) or 0.5 µm (1 to 8 LSB cells) by 0.45 µm.

![array](../plots/layout_array.png)

The picture is made by `make layout-plot` (doc/plots/layout.py) from the GDS, with diffusion, poly and the first three metals shown.

## Floorplan

The sources are split into units of four fingers (one PCell each, 33.82 µm long), placed in a grid of 8 columns by 33 rows at a pitch of 35.0 µm by 8.0 µm. A ring of dummy units surrounds the grid, one column on each side and one row above and below. Each row has a wiring channel above its diffusion, and at its right end a tail region that holds the cascode and switch pair of one unary cell, or of the 1 to 8 LSB cells in the centre row. A vertical Metal3 channel between the grid and the tail regions joins the rows of each cell.

| Region | Content |
|---|---|
| grid, 8 x 33 units | 1020 source fingers of the cells, 8 spare units, the 4, 2 and 1 LSB fingers in the centre |
| dummy ring | one unit at each end of every row, and two full rows |
| channel | one Metal3 line for each cell whose units lie in more than one row (32 lines) |
| tail regions | one cascode (one PCell, as many fingers as the cell's source) and two switches for each cell |
| straps | avdd and vbp on the left, vcp, out and dump on the right, Metal3, 1 µm wide |

The drawn array measures 442.4 µm by 279.4 µm.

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

The well is avdd. Every row has an n-tap strip 2 µm above its diffusion along its whole length, contacted every 4 µm where the risers leave room, because the kit's latch-up rules ask for P+ diffusion within 20 µm of a tie and for no tie diffusion more than 6 µm from a contact.

| Net | Drawn as |
|---|---|
| vbp | Metal1 gate bar under each unit, Metal2 rail along each row, Metal3 strap on the left |
| vcp | Metal1 gate bar under each cascode, Metal2 rail in each tail region, Metal3 strap |
| avdd | Metal1 risers from the sources and ties, Metal2 rail along the top of each row, Metal3 strap on the left |
| source drain of each cell | Metal2 track in each of its rows, Metal3 line in the channel, to its cascode |
| tail of each cell | Metal2 track from the cascode's drains to both switches |
| out, dump | Metal2 track in each tail region, Metal3 straps on the right |
| sw0 to sw35, swb0 to swb35 | Metal1 pad on each switch's gate |

Every port is labelled in the top cell (Metal3 for avdd, vbp, vcp, out and dump, Metal1 for the switch gates).

## Extraction

Magic extracts every finger as its own device, and signoff keeps them so in the netlist that it simulates: 2494 devices (1399 source fingers, 376 of them dummies, 1023 cascode fingers and 72 switches) against the schematic's 144. With that netlist the power bench took 1707 s against 297 s with the schematic array, and neither of two linearity runs at tt finished within signoff's 30-minute limit. `make extracted` therefore runs `signoff extract` and layout/merge_fingers.py, which merges fingers that share their four nets and length into one device (widths, finger counts, areas and perimeters summed), drops the shorted dummies and keeps every one of Magic's capacitors. Both configurations name the result as the array's extracted netlist, so the benches simulate 144 devices, one instance a cell as in the schematic, and each cell keeps one mismatch draw.

## Results

| Figure | Value | Run |
|---|---|---|
| DRC errors (kit deck) | 0 | `signoff run signoff/bramp_array.toml` |
| LVS | 144 devices and 77 ports match | same run |
| area | 1.236e5 µm² | same run, bramp_array.area_um2 |
| devices, Magic per finger / merged | 2494 / 144 | `make extracted` |
| wiring capacitance, all nets | 7.66 pF in 1477 capacitors | same |
| wiring capacitance on vbp, vcp, out, dump | 3.66, 0.63, 0.12, 0.16 pF | same |
| merged netlist, as judged by the pex check | accepted, 7657 fF of wiring | same run |
| unary current spread, sigma over mean (limit 0.42 %) | 0.135 to 0.200 % over 4 samples at tt | same run, row unary_matching |
| dnl at tt, 8 samples, extracted / schematic | 0.105 to 0.250 / 0.116 to 0.200 LSB | `signoff sim signoff/bramp.toml linearity --corner tt`, and with `--schematic` |
| inl at tt, 8 samples, extracted / schematic | 0.230 to 0.365 / 0.166 to 0.427 LSB | same runs |

Every figure comes from the extracted layout, with the merged netlist, except the schematic column of the linearity rows. The schematic there no longer carries its estimated wire loads. The limit of unary_matching is the one-sigma current mismatch of a unary source that the architecture's matching budget allows at ss_cold (2.3 %·µm over the square root of 30 µm²). The array bench (benches/array.sp) holds out and dump at 0.5 V, drives vbp from a cascoded diode of a quarter unary cell and vcp from a copy of the bias cell's self-cascode, each through 5 kΩ, and steers one unary cell at a time to out in a DC sweep.
