# Tone difference of the detection error

The detect bench reads e at each tone as the ladder's small-signal (AC) gain at the tone, plus the
shift of output amplitude at which the comparator trips, less the design tap (0 dB at 100 MHz,
20 log 0.70795 at 264 MHz). tone_difference_db is the change of e between the two tones. At tt
it reads 0.111 dB against the 0.05 dB row:

`signoff sim signoff/rudlo.toml detect --corner tt --samples 0 --out build/tone/base_tt`
(schematic blocks, extracted ladder, gain code 17, cutoff code 14): e is +0.021 dB at 100 MHz
and -0.090 dB at 264 MHz, so tone_difference_db is 0.111 dB.

Most of it is not in the detectors. The ladder's gain at the tester's amplitude differs from its
AC gain, by -0.034 dB at 100 MHz and by +0.085 dB at 264 MHz. e counts that, because it is
referenced to the AC gain, and the search does not cancel it, because it is not the same at the
two tones.

## How e was split

We used study decks of the whole circuit at tt, with the detect bench's sources, pins and codes
and the comparator held in reset. They were run by hand with ngspice on one thread and are kept
under build/tone/study, not committed. The tone settles for 0.3 us and then steps by -0.6, +0.6,
-0.3 and +0.3 dB for 0.15 us each. In each segment the fundamental at the ladder input (after the
mux), at the ladder output and at the divider tap is read by a one-bin DFT over the last 10
periods at 100 MHz or 33 periods at 264 MHz. The detector levels are 25 ns means, as in the bench.
e then splits into three parts:

- the ladder's AC gain less its gain at the tone amplitude (fundamental out over fundamental in),
- the tap's gain at the tone amplitude less the design tap,
- the ratio of output to tap amplitude at which the output detector's level equals the input
  detector's level plus the comparator trip (the detector pair and the trip).

## Parts at tt

| Part | 100 MHz | 264 MHz | Change between tones |
|---|---|---|---|
| Ladder AC gain less gain at the tone amplitude | +0.034 dB | -0.085 dB | +0.119 dB |
| Tap less design tap | -0.011 dB | +0.002 dB | -0.013 dB |
| Detector pair and trip | -0.001 dB | +0.006 dB | -0.006 dB |
| Sum of the parts | +0.022 dB | -0.077 dB | +0.099 dB |
| Detect bench | +0.021 dB | -0.090 dB | +0.111 dB |

The ladder part is the whole figure. The taps and the pair take 0.019 dB off it, and the bench's
own reading adds about 0.012 dB (below). The pair part rests on detector levels read at the end
of 0.15 us steps, which have not fully settled, and a second way of reading them (a fit of each
level against its own input amplitude) moves it by about 0.008 dB.

Checks on the ladder part give its gain from input to output at the tester's amplitude and at
a tenth of it (tt, 40 ps step unless stated):

| Deck | 100 MHz, 49.6 mV | 100 MHz, 5 mV | 264 MHz, 70 mV | 264 MHz, 7 mV |
|---|---|---|---|---|
| Whole circuit | +0.045 dB | +0.079 dB | -2.656 dB | -2.746 dB |
| Whole circuit, 10 ps step | | | -2.651 dB | |
| Output detector behind an ideal buffer | | | -2.624 dB | -2.711 dB |
| Ideal DC sources for vdda, vddx and vcm | +0.043 dB | | -2.587 dB | -2.745 dB |

- The AC deck gives +0.079 dB and -2.741 dB, and the small-tone transients agree with it, so the
  AC reading is sound. A smaller time step does not move the large-signal gain, so the effect is
  not numerical.
- The gain falls with amplitude at 100 MHz (compression, 0.034 dB) and rises with it at 264 MHz
  (expansion, 0.090 dB). The phase lag at 264 MHz falls by 3.1 deg with it, as if the cutoff
  rose. The third harmonic at the ladder output is about -49 dBc at both tones, against -69 dBc
  (264 MHz) and -81 dBc (100 MHz) at the tap.
- The output detector's load does not cause it. Behind an ideal buffer the ladder expands by the
  same 0.087 dB.
- The rail and the gain regulator do not cause it either. With them replaced by ideal DC sources
  at their levels under a 7 mV tone, the expansion at 264 MHz grows to 0.157 dB and the
  compression at 100 MHz stays at 0.035 dB. With the real blocks the 70 mV tone moves vdda by
  -0.19 mV and vddx by -0.26 mV, which takes part of the expansion back.

So the change of gain with amplitude belongs to the ladder's cells at the node swings of the two
phases. The same study at ss_1v71_0c makes the point larger. It used a header written for the
study (kit ss, res high, cap high, 0 C, 1.71 V), gain code 17 and cutoff code 0, and its
small-signal gain at 264 MHz (-3.55 dB) is not the detect bench's (-3.78 dB), so the header or
the gain code differs from the bench's and only the differences within it are used:

| ss_1v71_0c study | 100 MHz | 264 MHz | Change between tones |
|---|---|---|---|
| Ladder gain, tester's amplitude | -0.001 dB | -3.239 dB | |
| Ladder gain, a tenth of it | +0.068 dB | -3.553 dB | |
| Gain at a tenth less gain at the tester's amplitude | +0.069 dB | -0.315 dB | +0.384 dB |
| Tap less design tap | -0.029 dB | -0.006 dB | -0.023 dB |

The detect bench reads 0.342 dB there.

## Under mismatch

The mismatch spread (0.086 to 0.216 dB over eight samples at tt) is not split yet. One study draw
(mismatch on, seed 2, at the nominal codes 17 and 14, not retrimmed for the draw) points to the
ladder again. Its ladder gain falls by 0.035 dB with amplitude at 100 MHz and rises by 0.163 dB
at 264 MHz, a ladder part of 0.198 dB, while the taps change by -0.009 dB and the detector pair
by about +0.015 dB between the tones. The comparator's trip was not measured in that draw. The
draw leaves the ladder 1.4 dB low at 264 MHz, so the node swings are not those of a trimmed part,
and a second draw (seed 3, 2.9 dB low) was too far from one to split.

## The bench's own reading

The bench reads u_in once, at the end of the 0.3 us settling, and the output levels at -0.6 and
+0.6 dB later, at the end of 0.15 us segments that follow the trip sweep. A 1 us study run with a
steady 264 MHz tone shows that both detector levels move together by about 3 mV between 200 and
300 ns and settle only after about 500 ns. Their difference is settled to 0.05 mV by 300 ns, so
the trip and the level at 0 dB are sound, but the levels at the far amplitudes are not. At
264 MHz balance lies 0.35 dB below the tester's amplitude, so it leans on the -0.6 dB level,
which the bench reads 1.5 mV above the study's reading. With the quadratic through three
points the bench reads e at 264 MHz 0.013 dB below the sum of the parts, and e at 100 MHz
0.001 dB below it. This is small against the ladder part, and we left the bench as it is.
Segments long enough to settle would cost about 30% more CPU time per run.

## What was changed

Nothing in the circuit and nothing in the bench. The bench measures the right quantity. The
specification counts filter compression in the detection error, and the search does balance on
the ladder's gain at the tester's amplitude while the cutoff is judged on its small-signal
response. The ladder part cannot be reached from the detectors or the divider, because it
is the ladder's own gain at the node swings that the test amplitudes set. Trimming the
tap against it would hold only at one corner (0.09 dB at tt, 0.31 dB at ss_1v71_0c). Correcting
the 0 dB tap, which reads 0.011 dB low at 100 MHz, is right on its own but raises
tone_difference_db by the same amount.

The change has to come from the ladder or from the test amplitudes, which the specification
fixes at 70 mV for phase F. The sum of the ladder's compression at 100 MHz and its expansion at
264 MHz would have to come down from 0.119 dB to about 0.03 dB at tt, to leave the row room for
mismatch. The two have opposite signs, so no choice of the passband amplitude alone matches
them. The architecture's budget carries compression with hysteresis as one 0.06 dB term, and at
tt the compression term alone changes by 0.119 dB between the tones.
