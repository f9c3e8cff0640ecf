# Divider ratio, matching and loading

The first divider (res_high_po units of 1 x 1 um, Ra = 1.5 and Rb = 7.25 units) read 0.70717 at 1 MHz and lost another 0.012 dB at 264 MHz, 0.021 dB below 0.70795 in all. The budget for the divider is 0.01 dB without mismatch and 0.02 dB at 3 sigma.

There were three causes:

- 29/41 = 0.70732 is 0.008 dB short of the design ratio.
- The detector input (28 fF a side) and the string's poly capacitance to substrate load each tap through about 0.6 kohm, which is an RC loss at the tone.
- A 1 x 1 um unit is mostly contact head, and the kit gives the head a mismatch of 6.3% over the square root of its width. One unit then varies by 2.9% (sigma), so the ratio spread is 0.11 dB at 3 sigma, five times its budget.

We rebuilt the string from units of 5.73 x 3 um (about 245 ohm, 0.74% sigma each). Ra is 3 units in series with 4 in parallel and Rb is 15 units with a pair and a quad, so Rb/(2 Ra + Rb) = 63/89 = 0.707865. The estimated ratio spread is 0.019 dB at 3 sigma. The larger units carry more poly capacitance, so the RC loss grew to 0.017 dB. Seven MIM units (148 fF) across each Ra compensate it, because Ra Ca then matches (Rb/2) Cload and the ratio no longer depends on resistor value. The switches were kept at 29 and 6 units.

benches/testpath_tt.sp at tt, before and after:

| Figure | Before | After |
|---|---|---|
| ratio at 1 MHz | 0.70717 | 0.70805 |
| RC loss at 264 MHz | -0.012 dB | -0.005 dB |
| error at 264 MHz against 0.70795 | -0.021 dB | -0.004 dB |
| ratio spread, 3 sigma (estimate from the kit's mismatch terms) | 0.11 dB | 0.019 dB |

The compensation depends on the MIM against the detector's gate capacitance and the poly parasitics, so it is worth a look at the cap corners. A 10% error in Ca moves the ratio by about 0.006 dB.

## 0 dB tap for the gain phase

Phase G compares the ladder output with its input at the passband tone, so the divider needs a
0 dB tap that reaches detector B through the same input switches and into the same load as the
-3.01 dB tap. With test and gain_phase both at 1, a transmission gate (8 um NMOS, 3.36 um PMOS)
shorts each Ra and the middle switch opens. The string then carries no current, and only the tap's
capacitive load sees the input switch and the bypass. A two-input NAND for each control keeps the
bypass off unless test is 1 as well.

The bypass junctions add load on the tap while it is off. With the first bypass (4 um NMOS) the
0 dB tap read 0.019 dB low at 100 MHz, close to its 0.02 dB budget, so the bypass was doubled,
which loaded the -3.01 dB tap enough to read 0.021 dB low at 264 MHz with 7 compensation units.
An eighth unit across each Ra restored it.

`make testpath` (studies/testpath_tt.sp, tt, schematic, with the new detector as the tap's load):

| Tap | 1 MHz | 100 MHz | 264 MHz |
|---|---|---|---|
| 0 dB, error against 0 dB | -0.0003 dB | -0.012 dB | -0.038 dB |
| -3.01 dB, error against 0.70795 | +0.002 dB | -0.011 dB | +0.004 dB |

The 0 dB tap is used only at the passband tone and the -3.01 dB tap only at 264 MHz, so the
figures that count are -0.012 dB and +0.004 dB. With test at 0 the tap is isolated by 94 dB at
264 MHz. The whole test path (two detectors and the comparator) draws 1.66 mA at tt in test mode
and 2.2 nA with test at 0.
