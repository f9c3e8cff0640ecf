# Ladder layout

The ladder is drawn by layout/rudlo_ladder.py with gdstk (`make layout` writes build/layout/rudlo_ladder.gds, `make layout-png` redraws doc/layout.png). Every device size sits in the SIZES table at the top of the script. The layout is signed off on its own in signoff/ladder.toml: Magic and KLayout DRC, LVS in netgen, capacitance extraction, and the ladder bench on the extracted netlist at the four corners and eight mismatch samples.

## Floorplan

From the bottom up:

- A row of ten Nauta cells: a dummy, in1, in2, term1, x21, x12, x32, x23, term3 and a dummy. The vss rail runs along the bottom and the vdda rail along the top. Each cell has its own n-well, and the vddx track (met2) runs through the active cells.
- A channel of eight met4 node buses. The order is n1p, n2p, outp, inp, inn, outn, n2n, n1n, so each p bus mirrors its n bus about the input pair. Cell outputs and inputs rise to the buses on met3 straps, and the MIM arrays come down to them on met3 drops.
- A row of seven MIM arrays: bank 1, fixed 1, bank 2a, fixed 2, bank 2b, fixed 3 and bank 3. Each bank sits beside its node's fixed array.
- Above each bank: a vss rail, one switch per bottom-plate line, the six gate lines and the twelve driver inverters. The bit lines b0 to b4 and half run on met3 along the top.

## Cell

Each half of the cell draws inverters 1, 4 and 3 onto one output. The other half is its mirror image, so the p and n outputs see the same wiring. nfets sit in the lower row and pfets above them, with the gate contacts facing a channel that holds the two cross-coupled gate tracks.

| Device | W (um) | L (um) | Fingers | Finger W (um) |
|---|---|---|---|---|
| Inverters 1, 2, nfet | 23 | 0.25 | 2 | 11.5 |
| Inverters 1, 2, pfet | 46 | 0.18 | 4 | 11.5 |
| Diode loads 4, 5, nfet | 11.5 | 0.25 | 1 | 11.5 |
| Diode loads 4, 5, pfet | 23 | 0.18 | 2 | 11.5 |
| Cross-coupled 3, 6, nfet | 14.4 | 0.25 | 1 | 14.4 |
| Cross-coupled 3, 6, pfet (source on vddx) | 28.8 | 0.18 | 2 | 14.4 |

Every finger is 7 um or wider, so the extracted devices fall in the schematic's model bin. The models still vary with finger width inside a bin, by up to 0.2% of Go/Gm in a cell, so the filter bench builds its cells with these fingers (doc/notes/cell_go_bench_rails.md). The cross-coupled pair can shrink by half before a finger drops below 7 um. The taps run along the rails, and the fingers stop 14.7 um from the far tap, which is inside Magic's 15 um latch-up limit.

The dummy cells carry the same devices with every terminal on its rail. Magic reports each of their 48 devices as "missing 1 terminal", because drain and source are one net. netgen drops them as shorted dummies.

## MIM arrays

Every MIM is the unit cell sky130_fd_pr__cap_mim_m3_1, 3.1 um square, on a 5.1 um column pitch. Each array has four rows in the order p, n, n, p, so the p and n centroids coincide. The top plates of a row join on a met4 strip. The p strips go to a spine on the array's left and the n strips to a spine on its right. Both outer gaps (3 um) hold one p strip and one n strip 1.9 um apart, so both sides see the same surroundings. The middle gap (2 um) carries only the bottom-plate tabs.

A bank has 17 columns. Bits 4 to 1 fill whole columns (p units in rows 0 and 3, n units in rows 1 and 2), so each of them is common centroid on its own. Bit 0 and the two half-LSB units share the last two columns. Their p and n units lie one row apart (6.1 um), and the whole bank's p and n centroids lie 0.19 um apart. Each bottom plate has its own met3 island with a via2 tab, and a met2 line takes it under the array to its switch. The second half-LSB unit's top plate reaches the first unit's bottom plate through a via3 on a tab between the two columns.

| Node | Fixed units a side | Bank units a side |
|---|---|---|
| 1 | 4 | 31 + half-LSB |
| 2 | 48 | 2 x (31 + half-LSB) |
| 3 | 4 | 31 + half-LSB |

Magic counts met4 over a capm as wiring capacitance to the bottom plate, on top of the MIM device itself. A full-size met4 pad on each unit added 1.3 fF per unit to the node, so each top plate now takes a 2 x 2 via3 contact at the edge that faces its strip. The bottom plates also stay out from under the strips.

## Results

From `signoff run signoff/ladder.toml -j 2` on the layout of commit a66d270, which took 1 min 25 s. The cutoff is from the extracted ladder.

| Check | Result |
|---|---|
| DRC, Magic full rules and KLayout deck | 0 errors |
| LVS, netgen | match, 272 devices and 122 nets after merging |
| Area | 546.6 x 116.2 um, 63,504 um2 |
| Planted fault ladder_bank_plate_via | caught by LVS |

| Corner | Trimmed cutoff (MHz) | Code | Code 0 (MHz) | Code 31 (MHz) | Largest step (%) |
|---|---|---|---|---|---|
| tt | 262.3 | 13 | 337.2 | 201.0 | 2.48 |
| ss_1v71_85c | 265.3 | 1 | 271.6 | 154.6 | 2.54 |
| ss_1v71_0c | 240.8 | 0 | 240.8 | 138.1 | 2.57 |
| ff_1v89_0c | 267.5 | 31 | 429.0 | 267.5 | 2.32 |
| tt, 8 mismatch samples | 256.6 to 265.3 | | | | |

Wiring capacitance per side, from `signoff extract signoff/ladder.toml rudlo_ladder` on the same layout, summed over every coupling capacitor of the net:

| Node | p (fF) | n (fF) | p to n (fF) |
|---|---|---|---|
| Input | 16.8 | 17.1 | |
| 1 | 210.2 | 207.6 | 19.2 |
| 2 | 221.3 | 216.5 | 29.4 |
| 3 (output) | 129.1 | 137.6 | 15.4 |

A cell output carries about 31 fF of its own wiring (drain strips beside the source strips, drain tracks and the output strap), which is most of node 1's figure. Node 3's n side is 8.5 fF heavier than its p side, because its buses reach to the n spines on the right of its arrays and overlap the neighbouring n buses further.

## Limits of this cut

- The bench holds vddx on vdda, because the vddx regulator is not in the project yet. With the cross-coupled pair at 1.12 times the diode loads that gives the DC gain of the first cut, -0.99 to +0.49 dB over the corners. The figures above are from `signoff run signoff/ladder.toml` with that pair (the first layout had it at 1.25).
- The bench supplies the ladder from the schematic of ip/rudlo_rail.spice. The rail is not drawn.
- The area is larger than it needs to be: the MIM row is 547 um wide and the cell row 300 um.
- Extraction is capacitance only. Wire resistance is not extracted.
