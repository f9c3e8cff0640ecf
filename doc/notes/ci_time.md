# CI time

CI runs `make test` on 8 cores, and the aim is 30 minutes. On a clean clone it took 2736 s at
commit 4ff8fd3, 2111 s at 98be997 and 2417 s at 1326a00, so the aim is still missed.

## Where the time goes

signoff runs every bench at the four corners, and filter and detect also at 8 mismatch samples,
one ngspice thread a run. In the CI run of 98be997 the runs took these wall times on the loaded
machine:

| Bench | Runs | Minutes a run |
|---|---|---|
| detect | 12 | 7 to 9 |
| search | 4 | about 10.5 |
| im3 | 4 | about 6 |
| stability | 4 | about 5.7 |
| filter | 12 | 1.7 to 2 |
| startup, noise, power, logic | 11 | under 1.5 |

The planted circuit fault then extracts the patched ladder and runs the filter bench at the four
corners, 171 s after the rest. The ladder's own sign-off and the set-up take about 3 minutes.

In the CI run of 1326a00 the same benches took longer (search 14 to 17 minutes, detect 9 to 16
minutes a run) on the same machine with nothing else running, so the time also varies by some
15% from one run to the next.

## What was changed

- The stability bench stepped four times for 250 ns at a 10 ps ceiling, about 15 CPU minutes a
  corner. It now steps at 20 ns and stops 100 ns later, at a 20 ps ceiling. The slowest settling
  at any corner is 11.7 ns. At tt and ss_1v71_0c the settling times and phase margins read the
  same to 0.01 ns and 0.01 deg as with a 150 ns window at 20 ps. The 250 ns runs at 10 ps were
  not repeated on the current circuit for a direct comparison.
- The detect bench's ceilings went from 80 and 40 ps to 100 and 60 ps. At tt e at the passband
  tone moved by less than 0.001 dB and e at 264 MHz by 0.006 dB (0.0899 to 0.0839 dB).
- The IM3 bench's ceiling went from 20 to 50 ps. IM3 at tt and ss_1v71_0c is the same to
  0.0001 dB.

## What is left

The detect bench is the largest share, about 90 CPU minutes of some 240. Its two transients
cover 1.03 us each, and the study in doc/notes/tone_difference.md shows that its levels
already settle barely within that time, so they cannot be shortened without a loss of accuracy.
Every bench also trims by sweeping all 32 gain codes and all 32 cutoff codes, about 1.5 minutes
a run, which a bisection could cut for the benches that need only the codes.
