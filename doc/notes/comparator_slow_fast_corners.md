# Comparator pairs swamped at the slow, cold and the fast corners

In the CI run of eaa3763 the detect bench gave no figure at ss_1v71_0c and ff_1v89_0c ("the
comparator never tripped both ways at passband"). At ss_1v71_0c the comparator output stayed low
for the whole release, while its input difference swung from -256 to +180 mV. In the search it
sat at one level through phase F at both corners, so the end codes found there (0 and 31) did not
show a working search.

## Cause

Each input pair took the two outputs of one detector: pair A compared ref_out with env_out and
pair B compared ref_in with env_in. The sum of their currents is right only while each pair
stays in its linear range, about +-70 mV for these weak-inversion gates. The level of env
against ref follows the preamp's gain, and with the 49.6 mV tone it spreads widely over corners.
A study of the detector pair and the comparator alone (build/study_cmp, schematic, both detectors
fed 50 mV at 264 MHz) gave these settled levels:

| Corner | env | ref | ref - env |
|---|---|---|---|
| tt | 1.313 V | 1.406 V | 93 mV |
| ss_1v71_85c | 1.281 V | 1.275 V | -6 mV |
| ss_1v71_0c | 1.042 V | 1.487 V | 445 mV |
| ff_1v89_0c | 1.244 V | 1.651 V | 407 mV |

At the two failing corners both pairs were steered fully, so the decision was the mismatch of
the two tails and carried nothing of the tone. At tt they were partly steered.

## Fix

The pairs now compare like nodes of the two detectors: pair A takes ref_out against ref_in and
pair B takes env_out against env_in (rudlo_top). The decision is the same sum,
(ref_out - ref_in) - (env_out - env_in) = (ref_out - env_out) - (ref_in - env_in), but each pair
now sees only the small difference between two detectors at nearly the same amplitude. The
comparator itself is unchanged.

In the same study, after a reset the comparator decides correctly both ways with the output
tone 0.05 dB above and below the input's (5 to 7 mV of input difference) at all four corners.
signoff sim detect at the four corners (schematic blocks, extracted ladder, commit 7970940)
now trips both ways everywhere, and signoff sim search (same commit) gives:

| Corner | Gain code | Cutoff code (best) | valid | edge | DC gain at the codes found |
|---|---|---|---|---|---|
| tt | 17 | 15 (14) | 1 | 0 | +0.05 dB |
| ss_1v71_85c | 25 | 2 (2) | 1 | 0 | -0.04 dB |
| ss_1v71_0c | 17 | 0 (0) | 1 | 1 | -0.005 dB |
| ff_1v89_0c | 10 | 31 (31) | 1 | 1 | +0.04 dB |

The search's records show the comparator following the tone in both phases. At ss_1v71_0c the
input difference in phase F stays negative down to code 0 (-69 mV there), and at ff_1v89_0c it
stays positive up to code 31 (+113 mV), as the cutoffs at the ends of the range require.

The pair on the ref nodes works with little drain headroom at ss_1v71_0c (ref at 1.47 V, its
common source at 0.66 V and the load nodes at about 0.72 V in the study), so its gain is low
there and the latch does most of the work. It still resolves 0.05 dB at that corner.

The detect bench of that time read a half-width of 31 to 60 mV between the rising and falling
trips of its swept input (49 mV at tt). That spread was the comparator's lag behind the sweep.
A slow ramp of the comparator alone reads a static half-width of 1.54 mV at tt, and the detect
bench now reads e from reset decisions as the search makes them
(doc/notes/detect_bench_balance.md).
