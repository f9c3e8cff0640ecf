# Detect bench: balance read at a steady tone

The detect bench measures the detection error e of the whole circuit at both tones of the
search in one run: the passband tone (100 MHz, 49.6 mV, gain_phase 1, cutoff code 0) through the
0 dB tap, and 264 MHz (70 mV, gain_phase 0, trimmed cutoff code) through the -3.01 dB tap, both at
the gain code that bench.trim chooses. e is the ladder gain at which the comparator trips, from
the ladder input after the mux to the output, less the design tap (0 dB or 20 log 0.70795).

## Why not a chirp

The first bench chirped the tone through balance, which needs a ladder gain that moves with
frequency. At the passband tone the gain is flat, and under mismatch the chirp's span ran out
for three of eight samples, which then had no figure.

## Method

Each tone takes one transient of 1.03 us at its tone, and each reading below comes from it.

1. The tone rises over 20 ns and settles for 0.3 us with the comparator in reset. The
   comparator's input difference, (ref_out - env_out) - (ref_in - env_in), is sampled.
2. The comparator is released, and a current into the output detector's first smoothing node
   sweeps that difference from about -span to +span around zero and back, as one cosine period. The rising and
   falling crossings give the trip as their mean and the hysteresis as half their distance. The
   comparator takes about 40 ns to follow the sweep, and the two delays cancel in the mean.
3. With the comparator in reset again and no current, the tone steps to reach_db below and
   above the tester's amplitude (0.6 dB first). Only the output detector's level is read there,
   which stands for a ladder gain moved by the same dB.
4. The output level at 0 and +-reach_db is fitted by a quadratic, and balance is where it
   reaches the input level plus the trip. e is the ladder's AC gain at the tone plus that shift,
   less the tap.

When the trip is not seen both ways or the levels do not bracket balance, the run is repeated
with a wider sweep and wider amplitude steps (1.5 and 4 dB), and the bench fails if the widest
still misses. u_in must read the same within 0.3 mV in every run of one tone, which also shows
that the runs drew the same mismatch. The ladder's AC gain comes from a separate AC deck at
each tone with the same pins.

The bench prints error_db (the larger |e|, which the detection rows read), tone_difference_db,
e, trip, hysteresis, slope, ripple, tap and ladder gain at each tone, and the codes.

## Problems on the way

- The first sweep went into ref_out, behind R2, and lagged by about 80 ns, so the comparator
  inputs saw a third of the span and the falling crossing never came. The current now goes into
  the first smoothing node, the sweep rests at its low end for 80 ns before the reset, and the
  first span is 100 mV.
- A pwl corner of the sweep during the release ended the 264 MHz run with "timestep too small"
  (a step of 5e-23 s) at the corner, twice. A cosine has no corner. Events also sit 13 ps off the
  40 ps step grid.
- An ideal switch for the sample left its node without a DC path, and ngspice reported a singular
  matrix; a behavioural current into a 20 pF hold with 1 Tohm to ground replaced it.

## Figures

signoff sim signoff/rudlo.toml detect --corner tt --samples 0 (schematic, with the extracted
ladder and the gain regulator of revision 2; gain code 2 and cutoff code 12 from bench.trim),
8.7 CPU minutes:

| Figure | Passband tone | 264 MHz |
|---|---|---|
| e | +0.038 dB | -0.046 dB |
| comparator trip (input difference) | +2.3 mV | +0.03 mV |
| apparent hysteresis, half-width, at the sweep | 51 mV | 49 mV |
| detector slope | 116 mV/dB | 117 mV/dB |
| ripple at the comparator inputs | 4.2 mV pp | 0.75 mV pp |
| tap against design, whole circuit | -0.011 dB | +0.015 dB |

error_db is 0.046 dB, which meets the detection row. tone_difference_db is 0.084 dB, which
misses its 0.05 dB row. Part of it is the taps (0.026 dB of the 0.084 dB). The rest is not
explained yet. The same detector pair in a scratch deck with ideal sources agrees to 0.003 dB
between the tones, so the difference comes from the whole circuit (the ladder output against the
divider tap as sources, or the ripple at 100 MHz, which is 4 mV pp) or from the trip read at a
sweep whose apparent hysteresis is mostly the comparator's 40 ns delay. A reset-release trip, as
the search makes it, would remove the delay from the reading.

Under mismatch (signoff sim signoff/rudlo.toml detect --corner tt --samples 8, schematic, two
samples at a time, about 9 CPU minutes each, each tone measured in its first attempt). The run was
stopped after sample 5, because of the time it takes; samples 6 to 8 have no figure yet, and
sample 6 had needed the wider second attempt at the passband tone when it was stopped.

| Sample | e, passband | e, 264 MHz | error_db | tone_difference_db |
|---|---|---|---|---|
| 1 | -0.206 dB | -0.352 dB | 0.352 dB | 0.146 dB |
| 2 | -0.040 dB | -0.294 dB | 0.294 dB | 0.254 dB |
| 3 | +0.220 dB | +0.066 dB | 0.220 dB | 0.154 dB |
| 4 | +0.333 dB | +0.281 dB | 0.333 dB | 0.052 dB |
| 5 | +0.034 dB | +0.005 dB | 0.034 dB | 0.029 dB |

Every sample so far has a figure and meets the 0.5 dB detection row. tone_difference misses its
0.05 dB row in samples 1 to 4 (up to 0.254 dB) and meets it in sample 5, so the two tones see
the pair's mismatch differently in the whole circuit. The scratch pair deck with ideal sources
did not show this (under 0.006 dB between the tones), and that difference between the pair deck
and the whole circuit is the next thing to find.
