# Detect bench: span, end of run and CPU time

The first runs of benches/detect.py failed in three ways.

- The run stopped with "t is not strictly increasing". wrdata prints ten digits, and the closing step of the transient repeats the last time. The bench now drops a sample whose time equals the one before it. A time that goes backwards still fails.
- With the stop time on the 40 ps grid exactly, ngspice sometimes ended the run with a 5e-23 s step and "timestep too small". The stop time now sits 15 ps past the sweep.
- The chirp spanned f_bal ±3%, which is ±0.39 dB of ratio at tt. A comparator stuck at 1 then tripped at -0.39 dB, just after the release, and passed the specification's 0.5 dB. The span is now taken from the test-mode AC response so that the ratio reaches 0.65 dB on both sides, and the bench fails when either end of the chirp is closer than 0.55 dB to balance. A fixed ±5% was not enough at ff_1v89_0c (-0.51 to +0.44 dB), where the test-mode DC gain is -0.9 dB and balance sits on the flatter part of the response. The span comes to 5.1% at tt and 7.9% at ff_1v89_0c.

The wider span would have raised the chirp from 4.2 to about 6.3 CPU minutes at tt, at the same rate. We kept the run short with a frequency law that is half linear and half cubic in the sweep position, over 2.4 us. It moves through balance at about 0.28 dB/us at tt (the first cut moved at 0.28 dB/us) and three times faster at the ends. tests/test_detect_chirp.py checks the B-source phase expression against the frequency law and the span against Butterworth responses. The release was moved from 0.6 to 0.35 us, because the envelope difference has settled to 4 uV by 0.35 us at tt.

Two errors remain, and both make error_db larger. The envelope lags the chirp by the detector's smoothing and the comparator's response, about 0.015 dB at 0.27 dB/us. The 40 ps step reads the envelope difference 0.23 mV (0.005 dB) lower than a 20 ps step, and an 80 ps step was 0.9 mV lower, so the step was kept. The ripple figure is now taken about a straight-line fit over the ±0.02 dB window, because the sweep itself moved the difference by 1.7 mV across that window.

The bench keeps the comparator released through the whole chirp, so the trip includes half the hysteresis. The search resets the comparator before every decision, which releases it from a balanced load. That decision lands near the centre of the hysteresis, so error_db is an upper bound for the search.

Under mismatch the trip can lie beyond that span. The first mismatch run of the bench (8 samples
at tt) then failed in 5 of 8 samples with "cmp never rose during the chirp", so the row had no
figure at all. When the first chirp finds no rising trip, the bench now runs a second chirp whose
span reaches 2.5 dB on both sides, and reports the trip from it. The wider chirp moves through
balance about four times faster, which is coarse but enough for an error that is above 0.55 dB
in any case. In the CI run of the whole configuration the eight samples at tt then gave 1.99,
2.00, 0.78, 0.71, 1.58, 0.009, 1.96 and 0.90 dB, each with a figure. A rerun of sample 1 by hand,
with signoff's header and netlist of that sample but outside signoff, gave 1.17 dB at another
balance frequency (276.6 MHz against 258.9 MHz), so a hand rerun does not reproduce a sample's
mismatch draw, and only signoff's own sample runs are quoted.

The chirp bench was replaced for revision 2, because the passband tone cannot be chirped through
balance and three mismatch samples still ended without a figure. doc/notes/detect_bench_balance.md
describes the bench that reads balance at a steady tone.
