# Cell Go/Gm read on its own regulators

The first cell Go/Gm bench at the trimmed gain code put the three cells under test on a rail and
a gain regulator that carried nothing else. At tt it read -0.33% at gain code 17, while the ladder
at the same code had +0.05 dB of DC gain, which points the other way. The gain regulator's vddx
moves with its load by a few tenths of a mV, and the cell loses about 0.3% of Gm per mV on vddx,
so three cells on an unloaded regulator do not see the ladder's vddx.

Fix: the ladder loads both regulators in the cell bench, and the cells under test sit on copies
of vdda and vddx, so that their own current does not pull a regulator near dropout. The figure at
tt became -0.03%. At ss_1v71_85c the copies moved it from +0.48% to +0.40%, still past the own
row's 0.3% (doc/notes/gain_trim.md).

## Operating points in the ladder

We checked the reading in doc/notes/gain_trim.md that the ladder's node common mode parts the
cell figure from the ladder's DC gain. Study decks on the netlists of the filter runs below
(extracted ladder, schematic rail and regulators, trimmed gain code) held cells on copies of the
ladder-loaded rails at the input and output common mode of each of the ladder's eight cell
positions. A linear DC model of the ladder built from those eight Gm and Go values gives the
extracted ladder's DC gain within 0.001 dB at all four corners, provided the cells are built with
the layout's fingers (attempt 1).

Node common modes, in mV from vcm:

| Corner | Gain code | vcm | n1 | n2 | out | Drawn cell's own trip point |
|---|---|---|---|---|---|---|
| tt | 17 | 705.7 mV | -3.2 | -1.8 | -2.4 | -2.3 |
| ss_1v71_85c | 25 | 688.0 mV | -6.9 | -3.8 | -5.2 | -4.9 |
| ss_1v71_0c | 17 | 718.1 mV | -4.2 | -2.3 | -3.2 | -3.0 |
| ff_1v89_0c | 10 | 714.5 mV | +0.1 | +0.0 | +0.1 | +0.1 |

The input cells take their inputs at vcm, and every other cell takes them from a ladder node. The
input cells' Gm is therefore above that of the output termination, which raises DC gain by itself,
and the gain trim cancels that with cell loss. DC gain follows (Gm of the input cells / Gm of the
termination) x (1 - 4 Go/Gm), with Go/Gm the mean over the ladder's cells:

| Corner | DC gain | Go/Gm if all Gm were equal | Gm ratio, input cells to termination | Ladder cells' Go/Gm, range (mean) |
|---|---|---|---|---|
| tt | +0.05 dB | -0.15% | 1.008 | -0.04 to +0.11% (+0.04%) |
| ss_1v71_85c | -0.04 dB | +0.13% | 1.016 | +0.33 to +0.66% (+0.52%) |
| ss_1v71_0c | -0.00 dB | +0.01% | 1.011 | +0.13 to +0.41% (+0.30%) |
| ff_1v89_0c | +0.04 dB | -0.12% | 1.000 | -0.13 to -0.12% (-0.13%) |

So the reading holds at the slow corners and at tt. The trim leaves the cells lossy by a quarter of
the Gm ratio (0.4% at ss_1v71_85c), and that loss cancels the extra gain of the input cells in the
DC gain. At ff_1v89_0c the nodes sit at vcm and this effect is absent.

- vcm is the trip point of the rail's replica, a bare inverter on vrep. The cell's trip point also
  depends on its cross-coupled pfets, whose source vddx is 8 mV (ff_1v89_0c) to 24 mV
  (ss_1v71_85c) below vdda at the trimmed codes.
- Go/Gm moves by about 0.09% per mV of output common mode at ss_1v71_85c, so the spread inside the
  ladder comes mostly from the nodes' different levels.
- The trimmed gain code is the one nearest the DC-gain null at every corner. The null lies at code
  17.41, 24.59, 16.97 and 10.30 (tt, ss_1v71_85c, ss_1v71_0c, ff_1v89_0c), where the drawn bench
  cell reads +0.13, +0.29, +0.20 and +0.00%. Rounding to the code moves the figure by -0.15,
  +0.13, +0.01 and -0.12%. A half step is 0.16 to 0.2% of Go/Gm, so the row's 0.3% leaves 0.1 to
  0.15% for every other error.

## Attempt 1: the cell as drawn

The bench built its cells from the single wide devices of rudlo_gm, while the ladder it is
compared with is extracted from the layout, where every device is split into fingers of 11.5 um
(14.4 um in the cross-coupled pair). The models vary with finger width inside one bin, so the two
cells differ. At ff_1v89_0c the schematic cell has Gm 2.390 mS and Go/Gm -0.32%, the fingered one
2.443 mS and -0.12%, and the fingered cell's trip point is 1.3 mV higher. Only the width matters.
A fingered cell given the schematic's diffusion areas reads the same Go/Gm to 0.001%.

The bench now builds the cells under test from rudlo_gm with each device split into the fingers of
the size table in layout/rudlo_ladder.py, and stops if the two disagree on a device. The cell then
sits where the ladder's cells sit: the drawn cell's trip point is within 0.4 mV of the output
node at every corner. signoff sim filter at each corner, one corner a run, extracted ladder:

| Figure | tt | ss_1v71_85c | ss_1v71_0c | ff_1v89_0c |
|---|---|---|---|---|
| cell_go_gm_pct, schematic cell | -0.109 | +0.401 | +0.177 | -0.319 |
| cell_go_gm_pct, drawn cell | -0.021 | +0.413 | +0.209 | -0.123 |
| cell_go_gm_gcode0_pct, schematic / drawn | -7.165 / -7.007 | -8.234 / -8.194 | -8.561 / -8.482 | -4.613 / -4.345 |
| cell_go_gm_gcode31_pct, schematic / drawn | +4.887 / +4.927 | +2.207 / +2.214 | +5.991 / +5.994 | +7.573 / +7.642 |
| cell_gm_ms, schematic / drawn | 2.003 / 2.031 | 1.745 / 1.752 | 1.530 / 1.542 | 2.390 / 2.443 |

The ff_1v89_0c miss came from the bench's cell. ss_1v71_85c still misses by 0.11%, and the figure
there rose, because the drawn cell is slightly lossier than the schematic one.

## Attempt 2: vcm from a drawn cell on the ladder's rails

A study deck (not in the design) took the ladder's input common mode from a drawn cell with
crossed inputs, as a termination, on the ladder's own vdda and vddx, so that vcm becomes the
cells' trip point at every gain code. One of the ladder's two dummy cells could serve. The
gain code was swept over all 32 codes at cutoff code 0 and the nearest code to 0 dB taken, as the
filter bench does:

| Corner | New vcm, from the old | Gain code | DC gain | Cell Go/Gm at the code | Code of the null | Go/Gm at the null |
|---|---|---|---|---|---|---|
| tt | -2.3 mV | 17 | -0.01 dB | +0.03% | 16.91 | 0.000% |
| ss_1v71_85c | -4.8 mV | 24 | -0.05 dB | +0.15% | 23.53 | 0.000% |
| ss_1v71_0c | -3.0 mV | 16 | +0.07 dB | -0.21% | 16.45 | 0.000% |
| ff_1v89_0c | -0.0 mV | 10 | +0.03 dB | -0.09% | 10.23 | 0.000% |

With vcm at the cells' trip point the DC-gain null falls where the cell's own Go is zero, and only
the rounding to a code remains. The cutoff, IM3, noise, detector and search benches were not run
with this change, and it adds the current of one cell to the ladder.

## Still open

- cell_go is missed at ss_1v71_85c (+0.41%) until vcm follows the cells' trip point.
- The figures in the table of doc/notes/gain_trim.md come from the schematic cell.
