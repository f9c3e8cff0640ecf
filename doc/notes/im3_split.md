# IM3 split by source

The im3 row (at most -40 dBc, two tones of 50 mV peak differential each at 30 and 40 MHz at the
ladder input) is missed at every corner, by about 3 to 4 dB. The plan named the gain trim's
cross-coupled pfets, 1.25 times the diode loads and run 11 to 27 mV below vdda, as the likely
cause. We split the IM3 by source on patched copies at tt and ss_1v71_0c. The split does not
confirm that cause. Most of the IM3 comes from supply ripple at the tones' difference frequency,
which reaches the cells through vdda and vddx.

## How it was run

`make -j2 im3-split IM3_SPLIT=<run folder>/im3-split` runs the im3 bench at each corner on the
extracted ladder (the signed-off netlist) and on the ladder's schematic, then once on each study
copy. Every study patches the ladder's schematic, so studies simulate the schematic, and each holds
the cutoff and gain codes that the unpatched schematic trimmed to. The patches are in studies/ and
each begins by saying that it is a study patch. The product bench has no switch for them.

| Study | Patch | What changes |
|---|---|---|
| Ideal input | im3_ideal_input.patch | the two input cells carry no signal (gates at the input common mode, bias and loads kept), linear VCCS of the cell Gm drive node 1 |
| Input cell alone | im3_input_cell.patch | a third input cell on copies of the ladder's inputs and rails, outputs held at node 1's common mode; its output current is read, the ladder is unchanged |
| vddx = vdda | im3_vddx_vdda.patch | the ladder's vddx pin tied to vdda, so the knob leaves the cells |
| Ideal input, vddx = vdda | im3_ideal_input_vddx_vdda.patch | both of the above |
| Quiet rails | im3_quiet_rails.patch | the ladder's vdda and vddx pins on copies that hold the regulators' operating-point levels, each copy's current drawn from its regulator |
| Quiet vdda, quiet vddx | im3_quiet_vdda.patch, im3_quiet_vddx.patch | one pin on its copy, the other on its regulator |

The two ss_1v71_0c baselines trim to different cutoff codes (0 extracted, 3 schematic) and the two
tt baselines to different codes (14 and 17 extracted, 19 and 18 schematic), because the schematic
has no wiring capacitance. IM3 of the two netlists agrees within 0.1 dB at both corners.

## Figures

Run folder im3-split/tt and im3-split/ss_1v71_0c of one make im3-split. Each figure is the bench's
im3_dbc, except for the input cell alone, which is the probe's cell_im3_dbc. The smaller tone at
the ladder input reads 49.97 to 50.00 mV in every run.

| Run | Netlist | tt | ss_1v71_0c | Output tone, tt / ss_1v71_0c |
|---|---|---|---|---|
| baseline (extracted_run) | extracted | -36.1 dBc | -36.9 dBc | |
| baseline (schematic_run) | schematic | -36.2 dBc | -36.8 dBc | |
| ideal input (ideal_input_run) | schematic | -37.0 dBc | -35.6 dBc | 49.1 / 48.2 mV |
| input cell alone (input_cell_run), probe current | schematic | -44.7 dBc | -45.4 dBc | |
| vddx = vdda (vddx_vdda_run) | schematic | -40.0 dBc | -38.8 dBc | 63.1 / 67.0 mV |
| ideal input, vddx = vdda (ideal_input_vddx_vdda_run) | schematic | -36.9 dBc | -40.3 dBc | 64.9 / 67.3 mV |
| quiet vdda (quiet_vdda_run) | schematic | -29.5 dBc | -27.6 dBc | 47.2 / 46.7 mV |
| quiet vddx (quiet_vddx_run) | schematic | -27.4 dBc | -28.1 dBc | 53.4 / 53.1 mV |
| quiet vdda and vddx (quiet_rails_run) | schematic | -47.4 dBc | -45.6 dBc | 49.3 / 49.7 mV |

The one-cell study of doc/notes/tone_difference_cell.md adds the cell's own IM3 into held outputs
on ideal DC rails at the same tones (drawn cell, make cell-swing): -41.5 dBc at tt, -37.7 dBc at
ss_1v71_0c and -41.9 dBc at ff_1v89_0c.

The ripple at 10 MHz, the tones' difference, reads 2.97 mV on vdda at tt and 4.14 mV at
ss_1v71_0c (quiet_rails_run, whose regulators carry the real load). vddx - vdda carries 1.52 mV at
tt and 0.98 mV at ss_1v71_0c at 10 MHz (input_cell_run, unchanged ladder).

![IM3 by study](im3_split.png)

studies/im3_split_plot.py draws the plot from the two folders.

## What the split says

- Supply ripple is the main source. The ladder's cells draw supply current at the tones' even-order
  products, and the rail and the gain regulator turn it into a few mV on vdda and vddx. Every cell's
  Gm and Go follow its supplies, so the ripple at 10 MHz (and at 60 and 80 MHz) mixes with the tones into 20 and 50 MHz.
  With both pins on quiet copies IM3 improves by 11.3 dB at tt and 8.8 dB at ss_1v71_0c, to
  -47.4 and -45.6 dBc, with the knob still at its trimmed 17 to 18 mV below vdda.
- The two ripples cancel in part. With only one pin quiet, vddx - vdda swings by the whole ripple,
  and the knob turns that into Go (about 0.3% of Gm per mV), so IM3 falls to -27 to -30 dBc. In the
  product the regulator follows vdda only in part, and the remaining 1.0 to 1.5 mV on vddx - vdda
  is a large share of the IM3. Tying vddx to vdda removes it and gains 3.8 dB at tt and 2.0 dB at
  ss_1v71_0c, although the output is then 2.3 and 2.8 dB larger (net Go near -7% of Gm at vddx = vdda).
- The input cells and the node 1 termination cancel each other's curvature. In band node 1 swings
  about as much as the input, and the termination is the same cell, so its expansion divides out the
  input cells'. An ideal input transconductor removes that partner and gains only 0.8 dB at tt and
  loses 1.2 dB at ss_1v71_0c. A cell on ideal rails reaches only -41.5 dBc (tt) and -37.7 dBc
  (ss_1v71_0c) on its own, while the whole ladder on quiet rails reaches -47.4 and -45.6 dBc. The
  probe's -44.7 and -45.4 dBc in the ladder are not the cell's own figure, because the probe sits on
  copies of the rippling rails. With vddx tied to vdda as well, the ideal input again moves IM3 by
  a few dB either way (3.1 dB worse at tt, 1.5 dB better at ss_1v71_0c), so the sign of that cancellation
  changes with the corner.
- The knob's static offset is not the cause that the plan named. With the ripple removed, the
  trimmed cells 17 to 18 mV below vdda give -47.4 dBc at tt, better than the first cut's -44.9 dBc.

## What buys -46 dBc

Neither lever of the plan reaches the main source by itself. The ripple must fall by about 10 dB
at the tones' difference frequency, and vddx - vdda must stay flat there, so the first targets are
the output impedance of the rail and the gain regulator from about 10 to 80 MHz and the tracking of
vddx to vdda. A smaller node 1 swing lowers the even-order current of the cells on node 1, and
more overdrive lowers every cell's sensitivity to its supply, so both help the ripple path as well.

With quiet rails ss_1v71_0c still misses -46 dBc by 0.4 dB. There the cell's own curvature is
largest (cell IM3 -37.7 dBc on ideal rails against -41.5 dBc at tt), so more overdrive at
ss_1v71_0c is needed as well. A smaller node 1 swing does not help that part much, because the
input cells' curvature is cancelled by the termination on node 1 and not by a small swing.

## Not run

- ss_1v71_85c and ff_1v89_0c, and the studies on the extracted ladder.
- The supply current at the tones' difference itself and the regulators' output impedance, which
  would size the fix.
- A quiet vcm. The input common mode still follows vcm, the replica's trip point on the rippling
  vdda.
