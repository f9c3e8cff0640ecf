# Centring the gain knob on vddx = vdda: first proposal

Today the cross-coupled inverters 3 and 6 are 1.25 times the diode loads, and the gain string puts
every code below vdda, so the parts trim with vddx 8 mV (ff_1v89_0c) to 23 mV (ss_1v71_85c) below
vdda. The plan asks for code 16 at vddx = vdda, lying between the Go nulls of ff_1v89_0c and
ss_1v71_0c. We propose a ratio of 1.14 and a string centred on vdda. Nothing in the product cell
or the regulator is changed yet.

## Sizing from the gm/ID tables

studies/knob_centring.py (make knob-centring) reads the gm/ID tables of make gmid (nfet at L 0.25,
pfet at L 0.18, Vds 0.7 V) at each cell device's gate voltage, with vdda, vddx, vcm and the trip
point from the cell swing runs. It takes the slopes of Go/Gm per unit of ratio and per mV of
vddx from the tables, anchors them on today's null (the filter bench's DC-gain null code, turned
into mV with the regulator's step and its measured vddx at the trimmed code), and solves for the
ratio whose nulls at ff_1v89_0c and ss_1v71_0c lie symmetrically about vddx = vdda. Tables in
the run folder gmid, output in knob_centring.txt:

| Corner | Today's null, vddx - vdda | Tables: Go/Gm per mV | Tables: Go/Gm per unit of ratio |
|---|---|---|---|
| tt | -16.3 mV | -0.30% | -48.1% |
| ss_1v71_85c | -23.1 mV | -0.29% | -48.1% |
| ss_1v71_0c | -17.9 mV | -0.42% | -48.4% |
| ff_1v89_0c | -8.2 mV | -0.27% | -48.2% |

The tables give a ratio of 1.160.

## Check on a drawn cell

studies/cell_knob.py (make cell-knob) reads Go/Gm of a drawn cell on ideal rails at the levels of
gain code 16, with the cross-coupled fingers at 1.25 and at 1.16, for vddx - vdda from -24 to
+12 mV. Run folders cell_knob_tt, cell_knob_ss_1v71_85c, cell_knob_ss_1v71_0c and
cell_knob_ff_1v89_0c, drawn cells:

| Corner | Go/Gm at vddx = vdda, 1.25 / 1.16 | Null, 1.25 / 1.16 | Slope at the null, 1.16 |
|---|---|---|---|
| tt | -6.05 / -1.73% | -15.9 / -4.7 mV | -0.36% per mV |
| ss_1v71_85c | -7.35 / -2.97% | -22.2 / -9.2 mV | -0.31% per mV |
| ss_1v71_0c | -7.67 / -3.28% | -17.4 / -7.7 mV | -0.41% per mV |
| ff_1v89_0c | -3.26 / +0.96% | -8.2 / +2.5 mV | -0.38% per mV |

![Go/Gm of one cell against vddx - vdda](cell_knob.png)

studies/cell_knob_plot.py draws the plot from the runs' command.log files.

The nulls at 1.25 agree with the anchors within 1 mV. The change with the ratio agrees with the
tables within 3%, but the knob at ff_1v89_0c is 0.38% per mV against 0.27% in the tables, so 1.16
leaves ff's null at +2.5 mV and ss_1v71_0c's at -7.7 mV, still off centre. Interpolating the two
runs linearly in the ratio puts the centre at 1.137 (cell_knob_plot.py prints it, output in
cell_knob_centre.txt):

| Corner | Null at 1.137 | Go/Gm at vddx = vdda | Reach from code 16 to the null plus 2.83% |
|---|---|---|---|
| tt | -1.9 mV | -0.69% | 9.7 mV |
| ss_1v71_85c | -6.0 mV | -1.87% | 15.0 mV |
| ss_1v71_0c | -5.2 mV | -2.16% | 12.0 mV |
| ff_1v89_0c | +5.2 mV | +1.99% | 12.6 mV |

The reach adds 0.5 dB of DC gain (1.43% of Go/Gm) and 3 sigma of Go/Gm under mismatch (1.4%, the
tt figure) to each corner's null, as the plan's gain trim range asks.

## Proposal

- Cross-coupled inverters 3 and 6 at 1.14 times the diode loads: nfet 13.1 um, pfet 26.2 um (two
  fingers of 13.1 um), L unchanged.
- The gain string centred on vdda, so that code 16 with the half step on sits at vddx = vdda and
  code 0 lies 16 steps above it and code 31 15 steps below. Today all taps lie below vdda.
- A step of 1.0 mV reaches 15 mV below vdda at code 31, as the largest reach (ss_1v71_85c,
  15.0 mV) needs, and is 0.41% of Go/Gm at ss_1v71_0c, just inside the 0.43% step budget. A step that holds Go/Gm rather than mV (the
  replica of the cross-coupled pfet that finding 28 of the review asks for) needs 0.33% a step and
  keeps margin, so five gain bits suffice either way.

With this ratio the typical part trims 1.9 mV below vdda and the extreme corners within about
6 mV of it, against 8 to 23 mV today, which also shortens the drift of a fused code over
temperature. It does not address the IM3 row. The split in doc/notes/im3_split.md places the IM3 in
supply ripple, not in the knob's static offset.

## Open

- The figures are the cell's own Go on ideal rails. The ladder's DC-gain null sits 0.1 to 0.3% of
  Go/Gm away from it (doc/notes/cell_go_bench_rails.md), so the filter bench must confirm the
  nulls once the cell is changed.
- At code 0 vddx sits about 16 mV above vdda, so the cross-coupled pfets' wells at vdda are
  forward biased by that much, and the gain regulator must hold vddx above vdda. Neither is
  checked here.
- Mismatch is taken from tt. The ratio was found from two runs, not from a third run at 1.14.

## Superseded

The product did not take this proposal. Half of each cross-coupled pfet now runs from vdda, the
ratio is 1.28, and the gain string's taps widen with depth, all below vdda
(doc/notes/im3_knob_split.md). The targets cell-knob and knob-centring size the cell before that
change, and cell-knob stops with an error on the split cell.
