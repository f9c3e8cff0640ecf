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

## Third cut: rest-level output, resistor loads, AC-coupled stages

The first two cuts lost their matching in three places, and the third cut removes each.

- The output mirror. A pfet mirror of 2 um2 a device has a Vth sigma of 4 mV, so its ratio
  moved the whole envelope (rest level and signal) by several percent. The rectifier now drives
  69 kohm res_high_po loads to vdd (0.14% sigma) and no mirror.
- The rest level. The rectifier gives two outputs: env from M5 and M6, which carry the tone,
  and ref from M7, which holds the rest of the tail. The comparator compares ref - env of one
  detector with ref - env of the other (two input pairs on one load). At balance the two shares
  are near half, so an error in the tail current or in both loads scales a difference near zero.
- The preamp offset. A first stage offset of about 7 mV sigma reached the rectifier as 50 mV of
  differential DC against a 185 mV tone, and the rectifier's gain moved with it (sigma near
  0.4 dB between detectors in a scratch pair deck). Both stages and the rectifier are now AC
  coupled, and the rectifier's gates and M7 share one bias, vb.

What is left is the Vth of M5 and M6 against M7 referred to the tone at the rectifier, about
0.07 dB per mV. The preamp's two stages (gain 7.5, poles near 3 and 2.6 GHz) raise the tone to
185 mV a side, and M5 and M6 are 12 x 0.5 um. A scratch pair deck (two detectors and the
comparator, ideal 300 ohm sources at 264 MHz, MC_MM_SWITCH=1, seeds 1 to 8 at tt, not kept in the
project) gave detector-pair errors of 0.28, 0.07, -0.01, -0.07, 0.03, -0.02, -0.23 and 0.05 dB,
and the 100 MHz tone moved none of them by more than 0.006 dB in an earlier run of the same deck.
The whole-circuit figures come from the detect bench below.

The shared source sq carries 840 fF. With 84 fF it followed the rectified ripple in part, more
at 100 MHz than at 264 MHz, and the envelope read 0.2 dB more at 264 MHz. With 840 fF its pole
sits near 60 MHz and the two tones agree to 0.002 dB in the pair deck.

The smoothing first had 10 and 6 MIM units on its two nodes. The second node also carried the
comparator's 10 x 1 um gates, and the two poles interacted, so a step took 250 ns to settle to
99% in the pair deck. The one-phase search at tt (signoff sim search, gain code 0) read code 15
against a best of 13, with the envelope difference still moving by 2 mV during the decision at
code 15. With 6 and 3 units and 5 x 1 um comparator inputs the same step settles to 99% in
100 ns, and in the search the envelope difference moves by under 0.5 mV from the release to the
decision at every trial.

The search still ends at code 15 against a best of 13 (f3db_found 255.2 MHz, valid 1, done at
3126 ns). The one-phase search balances at -3.01 dB absolute, and at gain code 0 the DC gain is
+0.23 dB, which accounts for about one code. The detect bench gives e = -0.05 dB at 264 MHz,
which moves balance by a fifth of a code, so about one code is not explained by these two
figures. The two-phase search, which sets the gain code first, is the one to judge this with.

The test path draws 1.66 mA at tt in test mode (two detectors and the comparator, about 3 mW)
and 2 nA with test at 0.
