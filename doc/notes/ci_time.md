# CI time

`make test` must stay within 150 CPU minutes. The clean-clone CI run of 7cd0c63, with no other
simulation beside it, took 143.0 CPU minutes (1310 s wall on 8 cores), so the budget is met with
7 minutes to spare. That of a45a651 took 101.9 (988 s), that of 13f1602 83.9 (890 s) and that of
09622a6 91.9 (834 s). Earlier runs took about 300 (1326a00), 224 (f864775), 172 (7acea66), 202
(b6cbff5) and 222.5 (1faba5a). Every command bench prints its own CPU time as `cpu_minutes` (user
and system time of the bench and its children), so a CI run gives the price of each bench at each
corner. The price of unchanged work moves by 20% or more between CI runs on this machine, so a
lever is judged by the time points or decks it saves as well as by the CI figure.

## CI run of 7cd0c63

Clean clone, empty HOME, 8 cores, no other simulation running: `make test` took 1310 s and
143.0 CPU minutes (pytest 0.1, signoff/ladder.toml 9.7, signoff/rudlo.toml 133.0). The cell runs
half of its cross-coupled pfets from vddx, the gain string has 266 units and 6 rest resistors,
and the gain regulator has Rz (doc/notes/im3_knob_split.md).

| Bench | Runs | CPU minutes, all runs | A run, least to most | In the CI run of a45a651 |
|---|---|---|---|---|
| detect | 12 | 52.1 | 3.46 to 8.50 | 36.1 |
| search | 4 | 34.5 | 8.36 to 8.74 | 25.3 |
| filter | 12 | 12.6 | 0.31 to 2.43 | 7.7 |
| stability | 4 | 9.2 | 2.11 to 2.49 | 7.8 |
| im3 | 4 | 7.0 | 1.68 to 1.80 | 3.6 |
| startup | 4 | 2.4 | 0.56 to 0.68 | 2.0 |
| flow | 1 | 2.3 | 2.26 | 2.3 |
| model | 4 | 1.5 | 0.35 to 0.40 | 1.6 |
| noise | 2 | 0.9 | 0.40 to 0.46 | 0.5 |

The clean-clone CI run of ec486e5, the same circuit and benches with only documents changed, took
121.4 CPU minutes and 1121 s, also with no other simulation beside it. Quiet runs of one tree thus
differ by 15%, and the budget is judged on the dearer figure.

Every bench that simulates the whole circuit costs 1.4 to 1.9 times as much as before, while the
model and the flow, which do not, cost the same. Three things changed in every whole-circuit
deck: two more devices in each of the ladder's eight cells, 272 resistors in the gain string
against 69, and Rz in the gain regulator. Which of them costs the time was not measured. A study
of an R-2R selector with 12 MOSFETs and 28 resistors in place of the string and tap tree read the
search bench at tt at 4.8 against 7.0 CPU minutes (doc/notes/gain_selector.md), so the string is
the first lever to try if the budget is needed.

## CI run of a45a651

Clean clone, empty HOME, 8 cores, no other simulation running: `make test` took 988 s and
101.9 CPU minutes (pytest 0.0, signoff/ladder.toml 7.5, signoff/rudlo.toml 94.2). The circuit is
that of 2184e25, with the rail sized for matching (doc/notes/rail_matching.md).

| Bench | Runs | CPU minutes, all runs | A run, least to most | In the CI run of 13f1602 |
|---|---|---|---|---|
| detect | 12 | 36.1 | 2.52 to 5.38 | 31.4 |
| search | 4 | 25.3 | 5.97 to 6.76 | 23.8 |
| filter | 12 | 7.7 | 0.22 to 1.60 | 7.6 |
| stability | 4 | 7.8 | 1.85 to 2.09 | 4.6 |
| im3 | 4 | 3.6 | 0.74 to 0.97 | 4.8 |
| flow | 1 | 2.3 | 2.30 | not measured |
| startup | 4 | 2.0 | 0.41 to 0.59 | 1.1 |
| model | 4 | 1.6 | 0.31 to 0.52 | not measured |
| noise | 2 | 0.5 | 0.22 to 0.30 | 0.5 |

The 18 CPU minutes more than in the run of 13f1602 are the flow and the model, now run in CI
(3.9), the stability and startup benches on the larger rail (4.1), and the transient benches,
which simulate the rail's larger devices at every step. The CI run of 2184e25, the same circuit,
took 152.7 CPU minutes (1391 s) with other simulations on the machine, 1.5 times this run's
figure, so contention alone can carry a run past the budget. The record figure is
taken from a quiet run.

## CI run of 13f1602

Clean clone, empty HOME, 8 cores, with other simulations running beside it for part of the run:
`make test` took 890 s and 83.9 CPU minutes (pytest 0.0, signoff/ladder.toml 5.0,
signoff/rudlo.toml 78.6).

| Bench | Runs | CPU minutes, all runs | A run, least to most | In the CI run of b6cbff5 |
|---|---|---|---|---|
| detect | 12 | 31.4 | 1.78 to 5.37 | 98.8 |
| search | 4 | 23.8 | 5.54 to 6.48 | 46.7 |
| filter | 12 | 7.6 | 0.23 to 1.49 | 14.9 |
| im3 | 4 | 4.8 | 1.12 to 1.24 | 8.0 |
| stability | 4 | 4.6 | 0.94 to 1.29 | 8.9 |
| startup | 4 | 1.1 | 0.20 to 0.32 | 1.9 |
| noise | 2 | 0.5 | 0.24 to 0.26 | 0.7 |

The detect runs at ss_1v71_0c (three 264 MHz transients) and ss_1v71_85c (two at each tone) are
the dearest, because a bracket coarser than 0.02 dB is now narrowed by one more run
(doc/notes/detect_bench_balance.md). Every other run brackets the flip in its first transient.
The levers that brought the total from 202 to under 100 are those of the next section, on top of
the bisecting trims and the detect bench's reset decisions. The gain regulator's smaller selector
is not built. A stand-in for it saves about 5% of a whole-circuit time step (section Measured and
not a lever), so the budget does not need it.

## Warped tones, KLU and the injection scale

Three levers, each measured with `signoff sim ... --corner tt` on scratch copies of 262759b with
the change, five to eight runs side by side on the 8 cores.

- **The step warps the tone.** The transients run at their time-step ceiling (24136 points in
  1.448 us at 60 ps), and trapezoidal integration at a fixed step h is the bilinear map: the
  circuit in the transient answers a tone at f as the circuit answers at tan(pi f h) / (pi h).
  At 264 MHz and 60 ps that is 264.218 MHz, where the trimmed ladder's gain is 0.0114 dB lower;
  e at 264 MHz rose by 0.0076 dB from 60 to 80 ps and 0.0174 dB from 60 to 100 ps in the runs
  of the section below, against 0.0084 and 0.0192 dB from the map. The detect bench now reads the
  ladder's gain from AC at the warped frequency (figure warp_<tone>_db), and the search bench
  drives its tones prewarped (source_<tone>_mhz), so that the circuit answers as at 100 and
  264 MHz. The e figures at tt with the ladder read at the warped frequency:

  | Ceiling at 264 MHz | e at 264 MHz, dB | warp, dB | e as read before, dB | CPU s of the run |
  |---|---|---|---|---|
  | 30 ps | -0.0965 | -0.0029 | -0.0937 | 754 |
  | 60 ps | -0.0978 | -0.0114 | -0.0864 | 470 |
  | 120 ps | -0.0887 | -0.0460 | -0.0427 | 270 |
  | 160 ps | -0.0940 | -0.0823 | -0.0118 | 212 |

  Every run held the same decisions, and the figures differ by less than the bench's resolution
  (0.0148 dB, the bracket of the decisions): the 60 ps ceiling used until now left 0.011 dB of
  its warp in e. The passband ceiling went from 160 to 400 ps with the 264 MHz one at 160 ps:
  e at the passband tone 0.0200 against 0.0213 dB. The tone at the ladder input reads lower at
  the larger steps (66.57 against 66.95 mV at 264 MHz), because the input network is warped too;
  both detectors see the same input, so e does not move with it. The search at 180 ps with
  prewarped tones found the same codes at tt (15, best 14, gain code 17, valid 1, done at
  5375.9 ns) as at 120 ps; at 240 ps the logic's co-simulation saw time run backwards after
  rejected steps and the run failed.
- **KLU.** This ngspice is built with the KLU solver, and `.options klu` in every deck of the
  command benches but the noise deck (ngspice's noise analysis refuses it) took the detect
  run at 120 and 320 ps from 270 to 180 CPU s with the same decisions and transient figures;
  its AC operating points moved the ladder's gain at 264 MHz by 0.001 dB. At tt the filter,
  IM3, noise, stability, start-up and ladder benches then printed the same figures as the CI
  run of 262759b but for the fourth or fifth digit: cutoff trimmed 263.789 against 263.807 MHz,
  trim step 2.540 against 2.552%, found cutoff 259.748 against 259.766 MHz, IM3, noise,
  phase margins and settling unchanged.
- **The injection scale.** Each detect run now fits the levels that detector A reached against
  the levels commanded, and the next run's current is scaled by that fit (inject_scale_<tone>,
  0.91 and 0.88 at tt, 0.78 and 0.81 at ff_1v89_0c). At ff_1v89_0c the 264 MHz flip now lies in
  the first range, so that corner runs one 264 MHz transient, not two.

With the three, at tt the detect bench took 2.64 CPU minutes (about 8.7 before), the search 5.56
(about 11.7), filter 1.4, IM3 1.64, stability 1.85, start-up 0.64 and noise 0.22 and 0.28, all
eight run side by side.

## CI run of b6cbff5

Clean clone, empty HOME, 8 cores, with the passband ceiling of the detect bench at 160 ps:
`make test` took 1816 s and 202.4 CPU minutes (pytest 0.1, signoff/ladder.toml 11.7,
signoff/rudlo.toml 190.2).

| Bench | Runs | CPU minutes, all runs | A run, least to most | In the CI run of 7acea66 |
|---|---|---|---|---|
| detect | 12 | 98.8 | 7.2 to 12.4 | 94.4 |
| search | 4 | 46.7 | 11.2 to 12.2 | 35.1 |
| filter | 12 | 14.9 | 0.49 to 3.2 | 8.2 |
| stability | 4 | 8.9 | 1.9 to 2.6 | 8.0 |
| im3 | 4 | 8.0 | 1.7 to 2.4 | 5.1 |
| startup | 4 | 1.9 | 0.45 to 0.52 | 2.0 |
| noise | 2 | 0.7 | 0.30 to 0.36 | 0.5 |

Only the detect bench's passband transient changed between the two commits. By the times of its
output files, that transient took 93 to 174 s a run against 131 to 181 s, while the 264 MHz
transient, which did not change, took 264 to 350 s against 215 to 297 s, and the search, filter
and IM3 benches 33 to 82% more CPU time. The machine was slower in the later run, and the detect
bench's passband transient was cheaper in it all the same. e at either tone, error_db and
tone_difference_db moved by at most 0.00024 dB at every corner and sample against the run of
7acea66, and every other row of signoff's results table reads the same (worst, least and
greatest compared).

## CI run of 7acea66

Clean clone, empty HOME, 8 cores, with the first range at 264 MHz centred on the passband flip and
the filter's trim by bisection under mismatch: `make test` took 1628 s and 171.6 CPU minutes
(pytest 0.1, signoff/ladder.toml 8.5, signoff/rudlo.toml 162.8).

| Bench | Runs | CPU minutes, all runs | A run, least to most |
|---|---|---|---|
| detect | 12 | 94.4 | 6.0 to 11.9 |
| search | 4 | 35.1 | 8.4 to 9.4 |
| filter | 12 | 8.2 | corners 1.0 to 1.8, samples 0.26 to 0.38 |
| bank_bits_swapped fault (filter) | 4 | 8.0 | 1.3 to 2.6 |
| stability | 4 | 8.0 | 1.7 to 2.1 |
| im3 | 4 | 5.1 | 1.1 to 1.5 |
| startup | 4 | 2.0 | 0.4 to 0.6 |
| noise | 2 | 0.5 | 0.2 to 0.3 |

Every row of signoff's results table reads as in the CI run of f864775 except the three detect
rows (worst, least and greatest compared). tt samples 1 and 3 now
bracket the flip at 264 MHz in the first range, with a resolution of 0.014 and 0.017 dB against
0.05 to 0.06 dB, so tone_difference at sample 3, the worst under mismatch, reads 0.199 dB against
0.223 dB. ff_1v89_0c still needs the second range at 264 MHz: its difference at the tester's
amplitude is 116 mV there, and the current that aims at the passband flip leaves 23.6 mV at the
first decision: the current moves A's level there by about 0.8 of what the 69 kohm of its scale
assumes (0.9 at tt, where 39 mV became 3.8 mV). The comparator's offset is not the cause. Reading that scale at the corner before the first attempt would save that
corner's second transient, about 4 CPU minutes.

## CI run of f864775

Clean clone, empty HOME, 8 cores: `make test` took 1896 s and 223.9 CPU minutes (pytest 0.1,
signoff/ladder.toml 12.0, signoff/rudlo.toml 211.5). The benches' own `cpu_minutes` add up to
210 of the 211.5 minutes of rudlo.toml.

| Bench | Runs | CPU minutes, all runs | A run, least to most |
|---|---|---|---|
| detect | 12 | 107.7 | 7.1 to 13.4 |
| search | 4 | 41.8 | 9.5 to 11.2 |
| filter | 12 | 36.4 | 2.1 to 4.1 |
| stability | 4 | 7.7 | 1.8 to 2.0 |
| bank_bits_swapped fault (filter) | 4 | 6.8 | 1.3 to 2.2 |
| im3 | 4 | 6.7 | 1.6 to 1.8 |
| startup | 4 | 1.8 | 0.4 to 0.5 |
| noise | 2 | 0.7 | 0.3 |
| logic and its fault | 2 | 0.03 | |

signoff runs eight benches at once there, and a bench then costs 1.2 to 3 times what it costs
alone (filter 1.07 minutes alone at tt, 2.4 in CI). Three detect runs (ff_1v89_0c, tt samples 1
and 3) needed the second, 0.5 dB range at 264 MHz and took 12 to 13 minutes. Their resolution is
0.05 to 0.06 dB against 0.013 to 0.021 dB for the others.

The bisected codes equal the filter's full-sweep codes at all four corners and all eight samples
(filter, im3, detect, stability and search at the corners, filter and detect under mismatch).


## Levers

- **Trim by bisection.** bench.trim bisects for the gain code and then for the cutoff code in one
  ngspice deck, tries the codes on both sides of each crossing and picks the nearest, a tie going
  to the lower code as with the full sweeps. It tries 5 to 7 codes of each kind. The deck's test
  for a cutoff at or below 264 MHz uses the same log-frequency interpolation as ac.f3db. The two
  sweep decks took 58 to 72 s at tt, and the trim deck takes 9 to 12 s. im3, noise (at 27 and 85 C)
  and detect use it, the search bench finds code_best with it at the gain code found, and the
  stability and ladder benches use its gain-code half.
- **Filter.** The full sweeps of all 32 gain codes and all 32 cutoff codes stay, because trim step
  and gain step need them. They now run in one deck that picks the gain code itself, and cell Go/Gm
  at its three gain codes comes from one deck. Together the decks took 79 to 90 s before and 58 to
  59 s after, but 98 s in the loaded run of pair 2 below.
- **Stability.** The gain-code bisection and the four steps run in one deck, the steps scaled by two
  VCVSs from a unit step, so the models load once. Its ceiling went from 20 to 40 ps. The
  whole-circuit part took 235 to 278 s and now takes 81 to 122 s. At tt dm_settle reads 7.6907 ns
  against 7.6896 ns at 20 ps and cm_settle 7.0413 against 7.0414 ns. A 60 ps ceiling read
  7.6926 ns and was not taken.
- **Search.** The run ends at 5.45 us instead of 6 us, because done rises at most 5250 ns after
  test_en (at 5400 ns). Up to 5.45 us the waveforms match the 6 us run to 33 uV at the envelope
  detector, and every figure is unchanged. The transient took 577 s before and 463 s after, which
  is more than the 9% shorter run explains, so part of it is the machine. The sweep at the gain
  code found took 24 s and the bisection takes 6 s.
- **IM3.** The transient's ceiling went from 50 to 100 ps. At 50 mV a tone and tt IM3 reads
  -36.118 dBc against -36.119 dBc at 50 ps, and the tone at the ladder input 49.982 against
  49.985 mV (signoff sim im3 --corner tt at 777ad3d and at the commit that took 100 ps). The
  bench took 1.5 CPU minutes with the bisected trim. At the old 25 mV level the same change gave
  -47.024 against -47.025 dBc.
- **Ladder.** It prints only the gain code trimmed, so it bisects for it in the deck of its cutoff
  sweep, which still covers all 32 codes.

## Cost at tt

CPU minutes from `/usr/bin/time` around `signoff sim signoff/rudlo.toml BENCH --corner tt --samples 0`
(`signoff/ladder.toml ladder` for the ladder), user plus system time, which includes signoff's own
extraction of the ladder. Every run uses the extracted ladder and the schematics of the other
blocks. Before is dc224ea. After is d1e5527, except search, which was run once at
7815c76 with the same search and bench code. The machine was shared with other runs, so one bench
varies by up to 30% from run to run. Pair 1 ran each side on its own, and pair 2 ran before and
after side by side.

| Bench | Before, pair 1 | After, pair 1 | Before, pair 2 | After, pair 2 |
|---|---|---|---|---|
| filter | 1.43 | 1.07 | 1.64 | 1.78 |
| im3 | 2.99 | 1.82 | 5.52 | 2.79 |
| noise, both temperatures | 2.41 | 0.55 | 3.47 | 0.96 |
| stability | 4.22 | 2.03 | 4.94 | 2.32 |
| search | 10.11 | 7.90 | not run | not run |
| detect | 4.71 | 4.79 | not run | not run |
| ladder | 0.96 | 0.57 | 1.23 | 0.80 |
| startup (unchanged) | 0.50 | 0.56 | not run | not run |
| power (unchanged) | 0.39 | 0.35 | not run | not run |
| logic (unchanged) | not run | 0.03 | not run | not run |

detect's transients varied by about 55 s between its runs, which hides the 46 s that its trim
saves. The detect run of ac49a2b took 4.31 minutes. With CI's counts (filter and detect 12 runs,
the other benches 4), the pair 1 prices come to about 160 CPU minutes before and 125 after for
these benches. Only tt was measured, and the CI runs at the other corners were slower, so we do not
expect the total to fall under 150 from these levers alone. detect and search remain the largest
shares.

## Codes at tt

The bisection picks the same codes as the full sweeps. The filter bench prints the full-sweep
codes, and every bench that trims prints its own. The CI run will show the same comparison at every
corner.

| Bench | Method | Gain code | Cutoff code |
|---|---|---|---|
| filter | full sweeps | 17 | 14 (263.81 MHz, DC gain 0.0525 dB) |
| im3, noise at 27 C, detect | bisection | 17 | 14 |
| noise at 85 C | bisection | 22 | 14 (22 and 14 before as well) |
| stability | bisection | 17 | not trimmed |
| search, code_best at gain code 17 | bisection | 17 (found) | 14 |
| ladder (extracted) | gain by bisection, cutoff by full sweep | 17 | 14 (265.95 MHz) |

Every other figure of these benches is unchanged at tt, except the two settling times above.

- **Detect at 264 MHz, first range.** The range of the first attempt at 264 MHz is centred on the
  difference at which the passband decisions flipped, instead of on the predicted balance, because
  the comparator's offset is common to both tones. In the CI run of f864775 three runs
  (ff_1v89_0c, tt samples 1 and 3) found no flip within the first range at 264 MHz and ran a second
  transient of 1.44 us (12 to 13 CPU minutes against 7 to 10 for the others). Nothing else in the
  measurement changes. At tt, where the passband flip lies 0.089 mV from the predicted balance,
  `signoff sim signoff/rudlo.toml detect --corner tt` read e -0.0864 dB at 264 MHz and
  tone_difference 0.1077 dB against -0.0856 and 0.1070 dB before, within its resolution of
  0.013 dB.
- **Filter under mismatch.** Under a mismatch sample (signoff sets SIGNOFF_SEED) the filter bench
  prints the trimmed figures and the cutoffs at codes 0 and 31 from the trim by bisection, and
  leaves out the full sweeps and cell Go/Gm, whose rows (trim step, gain step, cell_go) are judged
  at the corners only. The figures it prints are those of the same AC analysis at the same codes.
  `signoff sim signoff/rudlo.toml filter --corner tt --samples 2` gave 266.84 MHz trimmed at
  sample 1, as in the CI run of f864775, and took 0.24 to 0.35 CPU minutes a sample against 2.1 to
  4.1 in that CI run.

- **Detect at the passband tone, ceiling.** The ceiling at 100 MHz went from 100 to 160 ps, about
  63 steps a tone period as at 264 MHz (60 ps). `signoff sim signoff/rudlo.toml detect --corner tt`
  read e at the passband tone 0.02119 dB against 0.02136 dB, the ripple 4.111 against 4.133 mV, and
  tone_difference 0.10754 against 0.10773 dB, with 9163 time points in that transient against
  14536. Its wall time is not a fair price, because that run shared the machine with another.

## Measured and not taken

- `.options bypass=1` in the detect and search decks (signoff sim at tt on a scratch copy, four
  runs side by side). The search read the same figures (code 15 found, 14 best, gain code 17,
  valid 1, done at 5375.8 ns) in 7.55 against 8.65 CPU minutes. The detect bench did not: the
  ripple at the detectors' difference read 0.66 mV against 4.13 mV at the passband tone, e there
  0.103 against 0.021 dB, and tone_difference 0.078 against 0.108 dB. Bypass skips the detectors'
  rectifying devices between steps, and the search decides with the same detectors, so it is used
  in neither.
- The cost of a time step, from `rusage all` after 0.1 us of the detect bench's passband deck at
  tt run alone: 1013 time points at the 100 ps ceiling, 3.0 Newton iterations a point, 4655
  equations, 5.65 s of transient of which 3.70 s loading the devices, 1.06 s factoring and
  0.45 s solving, and 8.2 s of parsing and subcircuit expansion before it. The whole circuit holds
  911 MOSFETs (392 of them fingers of the extracted ladder), 521 MIM capacitors and 191 poly
  resistors.

- `option itl1=20` in the filter's sweep deck saved nothing. 30 of its 32 gain-code operating
  points still need dynamic gmin stepping, which costs about 1 s each.
- The detect bench's ceiling at 264 MHz at 80 and 100 ps instead of 60 ps (signoff sim detect
  --corner tt on copies of the tree that merged the bisected trim and the reset-decision detect
  bench). e at 264 MHz read -0.0780 and -0.0682 dB against -0.0856 dB at 60 ps, so 0.008 and
  0.017 dB moved against a resolution of 0.013 dB, and the runs took 8.6 and 7.2 CPU minutes
  against 8.4 at 60 ps, with two runs side by side. The 60 ps ceiling stayed then; the shift is
  the warp of the tone by the step, which the bench now reads (Warped tones, KLU and the
  injection scale).

## Measured and not a lever

- The gain regulator's string and tap tree held 150 MOSFETs (126 switches and 24 in the bit
  drivers) and 69 resistors, and the plan counted on a smaller selector, at about 300 devices, to
  take a third off every whole-circuit time step. The figure of 300 MOSFETs given here before was
  wrong. With the
  string replaced by a two-resistor stand-in in a scratch copy of the IM3 deck (200 ns of two
  tones, tt), the run took 31.8 s against 33.2 s, about 7 s of which is loading. A smaller
  selector therefore saves some 5% of a transient, not a third. A later study of an R-2R
  selector read the whole search bench at tt at 4.8 against 7.0 CPU minutes, far more than this
  stand-in suggests (doc/notes/gain_selector.md). The two runs differ in deck and load, and the
  gap was not traced. The string's switches have
  static gates, which is the likely reason. The rest of the circuit holds the extracted
  ladder's 392 MOSFET fingers, 94 in the detectors and 96 in the comparator.
- `.options bypass=1` in the same deck took 29.8 s against 33.3 s. Its effect on the figures was
  not checked, and it is not used.
- `.options itl1=400` in the filter's sweep deck took 85.7 s against 59.5 s. 60 of its 64
  operating points still fell back to gmin stepping.

## What is left

The CI run of 7cd0c63 leaves 7 CPU minutes, so a 2-core machine runs `make test` in about 75
minutes. Any new bench or run needs a lever first, and the gain string's 272 resistors are the
first candidate (doc/notes/gain_selector.md).
