# Tone difference split on one cell

The detection error changes between the passband tone and 264 MHz mainly because the ladder's own
gain at the test amplitudes differs from its AC gain, and differently at the two tones
(doc/notes/tone_difference.md). We looked at one cell at the node swings of the two phases to find
which of its quantities moves. The cell's Gm expands with swing, its Go hardly moves, and in
phase F node 1 swings twice as far as in phase G, where the response near cutoff depends on each
cell's Gm rather than on their ratio.

## Study

studies/cell_swing.py runs as a command bench through studies/cell_swing.toml, which includes the
product's configuration (make cell-swing, one corner a run, extracted ladder for the rails' load).
At each corner it

- trims both codes by bisection as the filter bench does,
- reads vdda, vddx and vcm with the ladder loading both regulators, and the trip point of a drawn
  cell on them,
- reads the swing of the ladder input and of nodes 1, 2 and 3 from a test-mode AC run with the
  detect bench's pins and tones (phase G: 100 MHz, 49.6 mV at the tester, cutoff code 0, 0 dB tap;
  phase F: 264 MHz, 70 mV, the trimmed cutoff code),
- drives drawn cells on ideal DC rails at those levels, at 5 to 150 mV peak differential at each
  tone, and takes the in-phase fundamental of the output current: with the outputs held at the
  trip point (Gm), with the inputs held at vcm (Go), and as a termination (crossed inputs on its
  own outputs),
- puts each position's Gm and Go at its own nodes' swings into a linear model of the ladder
  (C1, L2, C3 = 1, 2, 1 with the cutoff of the AC run) and prints the change of gain from small
  signal to the tester's amplitude, with Gm and Go changed together and one at a time.

## Figures

Run folders cell_swing_tt, cell_swing_ss_1v71_0c and cell_swing_ff_1v89_0c, drawn cells on the
extracted ladder's rail levels. The detect bench's tone_difference_db is the signoff/pending figure.

| Figure | tt | ss_1v71_0c | ff_1v89_0c |
|---|---|---|---|
| Codes (cutoff, gain) | 14, 17 | 0, 17 | 31, 10 |
| Phase G swing: input, node 1, node 2, node 3 | 49.5, 49.8, 52.1, 50.0 mV | 49.5, 51.9, 53.5, 49.7 mV | 49.6, 49.0, 51.2, 49.9 mV |
| Phase F swing: input, node 1, node 2, node 3 | 67.0, 101.5, 69.2, 48.9 mV | 65.6, 99.5, 61.0, 42.5 mV | 67.5, 101.4, 74.4, 53.1 mV |
| Gm change at node 1's swing, phase G | +0.88% | +1.53% | +0.82% |
| Gm change at node 1's swing, phase F | +3.59% | +5.44% | +3.41% |
| Go over Gm, small signal | -0.02% | +0.21% | -0.12% |
| Go over Gm at node 1's swing, phase G / F | -0.05 / -0.13% | +0.14 / -0.03% | -0.12 / -0.12% |
| Model, change of gain at 100 MHz | +0.002 dB | +0.019 dB | -0.010 dB |
| Model, change of gain at 264 MHz | +0.310 dB | +0.547 dB | +0.218 dB |
| of which Gm alone / Go alone | +0.301 / +0.038 dB | +0.501 / +0.074 dB | +0.254 / -0.000 dB |
| Detect bench, tone_difference_db | 0.107 dB | 0.306 dB | 0.011 dB |
| Cell IM3 into held outputs, two tones of 50 mV | -41.5 dBc | -37.7 dBc | -41.9 dBc |

Gm grows as the square of the swing (0.22% at 25 mV and 0.88% at 50 mV at tt), as a cubic term in
a cell in moderate inversion does. The describing functions at 100 MHz and at 264 MHz agree within
0.01% of Gm, so the tone itself does not matter, only the swing.

![Gm and Go of one cell against its swing](cell_swing.png)

studies/cell_swing_plot.py draws the plot from the runs' command.log files.

## Why the two tones differ

- Phase G. Every node swings about 50 mV, so the input cells and the terminations expand alike.
  The passband gain follows their ratio, so the model moves it by 0.02 dB at most.
- Phase F. Node 1 peaks at about 100 mV, 1.5 times the input, as a doubly terminated ladder does
  near cutoff. The two cells that take their input from node 1 (its termination and the gyrator
  cell into node 2) expand by 3.4 to 5.4%, against about 1 to 2% for the cells on the other nodes. Near cutoff the response depends on each Gm over its capacitance, so the gain
  at 264 MHz rises, as if the cutoff had moved up.
- Go is not the cause. It moves by at most 0.17% of Gm between the phases, worth 0.07 dB or less.

The model gives the corner-to-corner change of the detect bench's figure within 0.04 dB
(ss_1v71_0c less tt: 0.24 dB against 0.20 dB; tt less ff_1v89_0c: 0.09 dB against 0.10 dB), and
ss_1v71_0c is worst because its cells sit deepest in moderate inversion. Its absolute figure is
0.20 to 0.24 dB above the bench's at all three corners. The one-cell model holds each cell's common
modes and drives its input and output one at a time, so a large-signal term common to the corners
is missing from it. The whole-circuit study of doc/notes/tone_difference.md found 0.157 dB of
expansion at 264 MHz at tt with ideal rails, between the two.

## What reduces it

The Gm expansion goes as the square of the swing over the overdrive. At tt node 1 would need about
half its swing in phase F to bring the expansion at 264 MHz down to that of phase G, and at
ss_1v71_0c the overdrive has to rise as well. A smaller node 1 (a node 1 that does not peak, by
scaling the node's impedance level) and more overdrive at ss_1v71_0c are therefore the two levers
the plan names, and this study supports both. The test amplitudes are fixed by the specification.

## Not run

ss_1v71_85c, mismatch samples, and the whole circuit with the common-mode shift at node 1 removed,
which would find the missing term.
