# Gain trim on vddx

The cross-coupled pfets of every cell sit on vddx, which ip/rudlo_gain_reg.spice holds below vdda
by a code-set fraction of vdda. The cross-coupled pair is 1.25 times the diode loads, so at gain
code 0 (vddx one regulator offset above vdda) the cells have their most negative Go, and each
code takes about 1.1 mV off vddx and adds about 0.35% of Gm of loss.

- The reference is a string of 63 res_high_po units (238 ohm at tt) over a rest of six 112 kohm
  units, from vdda to vss, so a half step is vdda/2870 and tracks the rail. A six-level pfet tree
  picks tap 2 gcode + ghalf; the taps lie within 35 mV of vdda, where an nfet would not pass.
  tools/gain_string.py writes ip/rudlo_gain_string.spice.
- The regulator copies the tap to vddx with NMOS followers, an NMOS pair into a pfet mirror and a
  200 um pass pfet, with the gate pole on ea dominant (24 MIM units).
- The filter bench first sweeps the gain code at cutoff code 0 and takes the code whose DC gain
  is nearest 0 dB (what phase G does with ideal detectors), then sweeps the cutoff code at that
  gain code. Cell Go/Gm is read on one cell whose supplies copy vdda and vddx of a regulator pair
  loaded by the ladder.

## Figures

signoff sim filter, one corner per run, extracted ladder with the regulators on their schematics.
The Go/Gm columns come from the bench's cells built with the layout's fingers (commit 04ea0b6);
the other columns did not change with that:

| Corner | Gain code | DC gain | Go/Gm at the code | Go/Gm at code 0 | Go/Gm at code 31 | Largest gain step | Cutoff trimmed | Cutoff code |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | +0.05 dB | -0.02% | -7.01% | +4.93% | 0.160 dB | 263.6 MHz | 14 |
| ss_1v71_85c | 25 | -0.04 dB | +0.41% | -8.19% | +2.21% | 0.141 dB | 262.9 MHz | 2 |
| ss_1v71_0c | 17 | -0.00 dB | +0.21% | -8.48% | +5.99% | 0.210 dB | 245.5 MHz | 0 |
| ff_1v89_0c | 10 | +0.04 dB | -0.12% | -4.35% | +7.64% | 0.154 dB | 278.3 MHz | 31 |

DC gain is within 0.05 dB of 0 dB at every corner, against -0.99 to +0.49 dB with the fixed ratio
of the first cut. The loop of the gain regulator (stability bench loops, gain codes 0 and 31, one
cell or the ladder as load) has 57.5 to 85.1 deg of phase margin at 6.9 to 38 MHz over the four
corners.

## Where the plan's budgets are not met

- Range. The plan asks for Go/Gm of -3% or lower at code 0 and +6% or higher at code 31 at every
  corner, so that a detection offset of 0.5 dB of either sign can be absorbed. Code 0 holds
  everywhere, but code 31 reaches only +2.2% at ss_1v71_85c and +5.99% at ss_1v71_0c. At
  ss_1v71_85c the part trims at gain code 25, which leaves room for about 2% of Go/Gm, or 0.7 dB
  of offset in the direction that needs more loss.
- Step. The plan asks for at most 0.15 dB. The step is 0.16 dB at tt, 0.15 dB at ff_1v89_0c and
  0.21 dB at ss_1v71_0c, because the pair's sensitivity to vddx grows as its overdrive falls.
  Both budgets cannot hold with one step size: the end points spread by about 4% over the
  corners, so 31 steps must span about 13.5% of Go/Gm, or 0.44% a step at the least sensitive
  corner. The residual after rounding is half a step, at most 0.105 dB at ss_1v71_0c.
- Cell Go/Gm at the trimmed code. The own row cell_go (at most 0.3%) is missed at ss_1v71_85c
  (+0.41%), while DC gain there is within 0.05 dB. The ladder's nodes sit 4 to 7 mV below vcm
  there, so the input cells and the terminations work at slightly different Gm, and the gain code
  that nulls DC gain leaves the cells' own Go at a few tenths of a percent. The miss at
  ff_1v89_0c (-0.32%) came from a bench cell with the schematic's single wide devices. Both are
  worked through in doc/notes/cell_go_bench_rails.md. The gain trim aims at DC gain, which is the
  specification's row.
