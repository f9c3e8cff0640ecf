# Comparator at ss_1v71_0c and ff_1v89_0c

In the CI run of eaa3763 the detect bench gave no figure at ss_1v71_0c and ff_1v89_0c ("the
comparator never tripped both ways at passband"). Its records show more than a narrow sweep. At
ss_1v71_0c the comparator output stayed below 0.01 V for the whole release, while its input
difference (ref_out - env_out against ref_in - env_in) swung from -87 to +59 mV in the 0.6 dB run
and from -256 to +180 mV in the 4 dB run. At ff_1v89_0c it stayed low with +69 mV. At tt and
ss_1v71_85c the same bench trips both ways with half-widths of 49 to 78 mV.

In the search the comparator does switch at these corners, but not in a way that tells the tone.
At ss_1v71_0c cmp is 1 only during the first gain decisions, while the envelopes still settle
from power-up (doc/notes/search_power_up_settling.md), and 0 through all of phase F. At
ff_1v89_0c it is 1 through all of phase F. So the cutoff codes found there (0 and 31) equal the
best codes because those corners trim at the ends of the range, and a comparator stuck at one
level gives the same end code. The row search_code at those two corners does not show a working
search yet.

Not fixed. The hysteresis (49 to 78 mV half-width at the corners that trip) is large against
the detector slope of about 100 to 120 mV/dB, and the comparator's behaviour over corners with
the new two-pair input is the next thing to study, with its own bench at the four corners.
