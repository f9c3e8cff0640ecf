# Detector pair under mismatch

Without mismatch the two detectors agree to 0.25 mV at balance (0.004 dB) in benches/testpath_tt.sp. Two mismatch samples of the same deck (MC_MM_SWITCH=1, seeds 11 and 12, tt) give an envelope difference at balance of -77.7 mV and +14.1 mV. At the detector slope of 49 and 57 mV/dB that is 1.6 dB and 0.25 dB of trip error, against 0.15 dB at 3 sigma in the detection budget and the specification's 0.5 dB. In both samples the trip fell outside the deck's ±0.15 dB ramps, so hysteresis and reset trip were not measured there.

The likely cause is the rectifier's rest current. At balance about 0.65 V of the 0.93 V envelope is the rest level that M5 leaves to M3 and M4 (0.63 to 0.68 V without a tone), and only the remainder is signal. A threshold step of a few mV between M5 and M3, M4 (weak inversion, 8 x 0.25 um fingers) moves the rest share by several percent, and the envelope moves with it one for one. The preamp also carries its input pair's offset into the rectifier, because the two are DC coupled. The divider adds little (-0.010 and -0.005 dB in the same two samples).

This is not fixed yet. The detector needs its rest level cancelled (a replica rectifier without signal, or a differential output against it) or far larger rectifier devices, and the result has to be shown with the mismatch run of the detect bench.

## Second cut, not kept

A second cut of the detector AC-coupled the rectifier to an undegenerated preamp (gain about 6 at
264 MHz), made M5 40 times M3 + M4, and gave the output mirror 80 um2 a side. In the detect bench
at tt it brought the eight mismatch samples to 0.141, 0.025, 0.487, 0.774, 0.122, 0.057, 0.030 and
0.066 dB (one sample still above 0.5 dB), with 0.103 dB without mismatch and 0.115, 0.135 and
0.195 dB at the other corners. Its envelope was much slower, though. A 0.2 dB step reached 99%
only after 240 ns in a scratch pair bench, because the large mirror gates and Rg form a slow pole,
and the whole-circuit search at 4 MHz then failed at every corner (signoff sim search at the four
corners: code 7 against a best code of 15 at tt, 15 against 31 at ff_1v89_0c, valid 0 at all
four). The first cut above was kept. The next cut must keep the offset gains of the second while
its envelope settles within one decision cycle (125 ns from the release of cmp_reset), which the
search bench shows and the detect bench does not.

## Sample draws move with the netlist

The eight mismatch samples have fixed seeds, but each kit device draws its own numbers in netlist
order, so adding devices anywhere gives every sample new draws. After the rail's compensation
capacitor became 18 MIM units, the CI run gave 1.30, 1.69, 1.85, 2.21 and 0.48 dB in five samples
and no figure in three (trip beyond the widest chirp, or a passband too low for it), against 1.99,
2.00, 0.78, 0.71, 1.58, 0.009, 1.96 and 0.90 dB the run before. The row is missed either way.
