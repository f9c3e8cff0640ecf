# Detect bench: e from reset decisions

The detect bench measures the detection error e of the whole circuit as the search uses the
comparator: the tone is held, only the output detector (A, xdut.xdeto) is moved, and every
decision starts from a reset at the 4 MHz timing. Both tones are measured in one run at the codes
of bench.trim: the passband tone (100 MHz, 49.6 mV, gain_phase 1, cutoff code 0) through the 0 dB
tap, and 264 MHz (70 mV, gain_phase 0, trimmed cutoff code) through the -3.01 dB tap, each through
the 50 ohm pads and the mux. e is the ladder gain at which the comparator flips, from the ladder
input after the mux to the output, less the design tap.

A tone step cannot find balance, because both detectors hang on the same ladder input and scale
alike. The continuous trip sweep of the earlier bench is not used either, because the spread of
its rising and falling trips (about 100 mV) was mostly the comparator's lag.

## Method

Each tone takes one transient of 1.44 us.

1. The tone rises over 20 ns and runs for 0.2 us at the tester's amplitude with the comparator in
   reset and no current. A hold samples the input difference
   (ref_out - env_out) - (ref_in - env_in), which predicts A's level at balance.
2. Four decision cycles follow. At each cycle's start, where the search sets a new trial code, a
   DC current into A's first smoothing node (xdut.xdeto.rest) sets A's level. cmp_reset is high
   for 125 ns and low for 125 ns, and cmp is read 1 ns before the cycle ends, where the logic
   registers it. The first level is the predicted balance, and each later level moves by
   0.12 dB / 2^k towards the flip (a successive approximation in behavioural sources, which are
   test instruments). Its range is set in mV from the slope, 117 mV/dB at first and the measured
   slope after that.
3. With the comparator in reset again and no current, the tone steps 0.3 dB above and below the
   tester's amplitude. The step on the side of the predicted balance goes 0.3 dB past it, so the
   flip is interpolated. A's level at the two steps and at the tester's amplitude, against the
   dB of each step read from the source, gives a quadratic.
4. Each decision's level is read from the waveform, as the mean of u_out - u_in over 20 ns of
   whole ripple periods ending at the release, so an error in the current's scale only moves
   where the levels fall. The flip lies between the highest level that decided 0 and the lowest
   that decided 1. e is the ladder's AC gain at the tone (the AC deck as before) plus the dB at
   which A reaches the middle of that bracket, less the design tap. The bracket's width in dB is
   printed as the resolution.

When the four decisions agree, the run is repeated with a range of 0.5 dB and then 2 dB that
starts beyond the last range, on the side of the flip, and the bench fails after the third run.
A bracket wider than 0.02 dB, from a wider range or a poor slope guess, is narrowed by one more
run in the first range, centred on it at the slope just read. That run keeps the current's scale
of the runs before, because its levels, a few mV apart on the settling of the first step, fit
scales as far apart as 0.28 and 2.1 at ss_1v71_0c. In the CI run of 09622a6 the 264 MHz flip at
ss_1v71_0c was bracketed only in the 0.5 dB range, to 0.074 dB, and e read -0.317 dB. With the
narrowing run (CI run of 13f1602) it reads -0.269 dB at 0.006 dB in three runs, and ss_1v71_85c
takes two runs at each tone.

The bench prints error_db (the larger |e|), tone_difference_db, and at each tone e, the comparator
trip at the middle of the bracket, the slope, the resolution, the attempts, the ripple at the
comparator inputs, the tone amplitude at the ladder input, and the tap and ladder gains, and the
codes.

## Problems on the way

- With the slope steps before the decisions, A's slope read 108 mV/dB. Both detector levels
  overshoot by about 5 mV after the tone starts and settle only after some 0.3 us, while their
  difference has settled to 0.05 mV by 0.2 us. The steps now come after the decisions, and A's
  level at the tester's amplitude late in the run is taken as B's level at the last decision
  plus the early difference.
- Steps of 0.1 us (80 ns after the ramp) read the slope 6 to 8% low. 0.12 us is used. A detector
  alone stepped by +0.3 and -0.6 dB is within about 0.1 mV of its final level 100 ns after each
  ramp.
- At 264 MHz the flip lies 0.35 dB below the tester's amplitude (the ladder is 0.27 dB above the
  tap at code 14, and its large-signal gain another 0.085 dB above the AC gain), and 0.68 dB below
  it in the read-back. Steps of a fixed +-0.3 dB would have extrapolated the level curve that far,
  which is why the steps now straddle the predicted balance.
- The step ceilings are unchanged (100 ps at 100 MHz, 60 ps at 264 MHz) and every event sits
  13 ps off the step grid. No pwl corner falls inside a release. (Later 400 and 160 ps, with the
  ladder's gain read at the frequency that the step warps the tone to: doc/notes/ci_time.md.)

## Figures at tt

`signoff sim signoff/rudlo.toml detect --corner tt --samples 0` at dd66d41 (schematic blocks,
extracted ladder), and the benches/detect.py of dc224ea run the same way on a copy of that tree,
which holds the same circuit. Gain code 17 and cutoff code 14 in both.

| Figure | Reset decisions, passband | Reset decisions, 264 MHz | Trip sweep, passband | Trip sweep, 264 MHz |
|---|---|---|---|---|
| e | +0.021 dB | -0.086 dB | +0.021 dB | -0.084 dB |
| comparator trip | -0.09 mV | -0.40 mV | -0.24 mV | -0.91 mV |
| resolution of e | 0.015 dB | 0.013 dB | | |
| slope of A | 114.7 mV/dB | 114.3 mV/dB | 117.4 mV/dB | 119.6 mV/dB |
| ripple at the comparator inputs | 4.1 mV pp | 0.9 mV pp | 4.1 mV pp | 0.7 mV pp |
| tone at the ladder input | 49.5 mV | 66.9 mV | | |

| Figure | Reset decisions | Trip sweep |
|---|---|---|
| error_db | 0.086 dB | 0.084 dB |
| tone_difference_db | 0.107 dB | 0.105 dB |
| CPU time of one run (/usr/bin/time, this machine) | 7.0 min | 5.9 min |

The two methods agree within 0.002 dB, inside the new bench's resolution. The sweep's mean of its
rising and falling trips cancels the comparator's lag, and the comparator's static hysteresis is
symmetric about its offset (below), so a decision released from a balanced load lands at the same
centre. At tt hysteresis therefore does not move e, and the 49 mV half-width that the sweep read
was lag. The trips differ by 0.15 and 0.5 mV (0.001 and 0.004 dB), and the slopes by 2 to 4%,
which the old bench read from 0.6 dB steps and the new one reads across the balance.
tone_difference_db still misses its 0.05 dB row, by the ladder's own large-signal gain, as the
tone difference note describes.

The CPU time is 7.0 minutes, against 6 in the architecture's budget table: about 1 minute of
trim, 2 minutes at the passband tone and 3.8 at 264 MHz. The tone at the ladder input at 264 MHz
is 66.9 mV for 70 mV from the tester, after the pads and the mux.

## Read-back

`make detect-readback` applies studies/detector_offset_readback.patch to a copy under build/ (A
reads the ladder output scaled by 1.03514, +0.3 dB, through behavioural sources) and runs the same
bench at tt, at dd66d41.

| Figure | Passband | 264 MHz |
|---|---|---|
| e, product | +0.0214 dB | -0.0856 dB |
| e, +0.3 dB patch | -0.2894 dB | -0.3878 dB |
| change | -0.311 dB | -0.302 dB |
| resolution, product and patch | 0.015 and 0.013 dB | 0.013 and 0.016 dB |

Both changes are within 0.02 dB of -0.30 dB. The 0.011 dB at the passband tone lies inside the
uncertainty of the two brackets together (+-0.014 dB). The patch's sources also take A's input capacitance off the
ladder output, which raises the ladder's AC gain in the copy by 0.006 dB at 100 MHz and 0.034 dB
at 264 MHz. The bench's own AC deck sees that, so it does not enter the change.

## Comparator hysteresis

A scratch deck of the comparator alone at tt (schematic, not committed) drives its four inputs at the detectors' levels (ref 1.3824 V, env 1.3452 V, read
from one detector at 49.6 mV and 100 MHz) and adds the input difference d as +d/4 and -d/4 on
each input. The comparator is reset for 0.1 us and then released, and d is ramped from -4 mV to
+4 mV and back with no further reset. The test path bias is that of the analog top.

| Ramp | Rising trip | Falling trip | Half-width |
|---|---|---|---|
| 3 mV/us | +2.568 mV | -2.560 mV | 2.564 mV |
| 1.5 mV/us | +2.201 mV | -2.194 mV | 2.197 mV |
| 0.75 mV/us | +1.959 mV | -1.955 mV | 1.957 mV |
| 0.375 mV/us | +1.802 mV | -1.799 mV | 1.801 mV |
| 0.19 mV/us | +1.700 mV | -1.698 mV | 1.699 mV |
| 0.094 mV/us | +1.634 mV | -1.633 mV | 1.634 mV |

The first two ramps spanned +-15 mV. The half-width still falls with the ramp rate, as a latch
near its switching point does, and follows 1.54 mV + 0.50 mV (r / (1 mV/us))^(2/3) within 0.01 mV.
The static half-width is therefore 1.54 mV (0.013 dB at 115 mV/dB), and the slowest ramp reads it
0.09 mV high. The centre is within 4 uV of zero (0.8 uV at the slowest ramp). The comparator's comment had
expected 5.5 mV and now gives this figure. The 0.75 mV/us ramp first stopped with "timestep too small" at its pwl corner, which sat
on the 1 ns step grid, and ran once the corner was moved 13 ps off it.

## Not done

- The bench was run at tt only, with no mismatch samples and no other corner. The retries and the
  failure after the third run are checked by the unit tests alone.
- The resolution comes from four decisions. A fifth would halve it and add about 1.2 CPU minutes.

## Comparator still resolving in the bit window

In the CI run of 6826334 the detect bench stopped at tt sample 8 with "A's level took 0.103 of the
commanded steps at cutoff". A probe of that run's deck showed cmp at about 0.78 V in the window
where the bench's hold samples the first decision, because the input difference (+1.6 mV) lay
inside the comparator's hysteresis and the latch had not yet resolved. The hold took
1 - 2 cmp/vdd, about 0.13, as the bit, so the next level moved by an eighth of its step, and the
scale read back from the levels fell outside its range.

Fix: the hold takes the sign of cmp against vdd/2 through a 5 mV tanh, as the logic's register and
the bench's own reading of each decision do. The same sample then reads e of 0.225 dB at the
passband tone and 0.147 dB at 264 MHz, with an injection scale of 0.905 (scratch run det8b, the
CI run's netlist and seed). The tt run is unchanged: e 0.0674 dB and tone difference 0.0711 dB
before and after (run folders C/detect_tt and C/detect_tt_fix).
