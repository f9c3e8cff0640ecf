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
   sweeps that difference from about -span to +span around zero and back. The rising and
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
