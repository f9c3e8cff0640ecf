Design review
=============

The plan of Rudlo went through one review before any design work, and a second reading of the
plan raised three more cases. Every finding is listed below with its severity, the fix that the
circuit carries and the bench, row or run that shows it. Rows are those of the specification,
run by ``signoff run signoff/rudlo.toml`` on the schematic netlist. Where a part is not built
yet, the finding points at the pending list (``signoff/pending``) instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - No.
     - Finding
     - Severity
     - Fix in the circuit
     - Covered by
   * - 1
     - The untrimmed cutoff spread S exceeds the reach of the trim array.
     - serious
     - The cells run from vdda, a regulated rail whose replica inverter holds the cell gm to a
       resistor (ip/rudlo_rail.spice).
     - filter bench, ``f3db_code0_mhz`` and ``f3db_code31_mhz`` at every corner, and rows
       cutoff_trimmed, rail_stability and startup. S with and without the rail is in the README
       and in doc/notes/untrimmed_spread.md, and the crossings (ff and tt at 0 C and 85 C) in
       doc/notes/corner_crossings.md (``make crossings``).
   * - 2
     - Finite cell Go moves the DC gain, and the fixed divider turns that into cutoff error.
     - serious
     - Inverters 3 and 6 are sized 1.12 times the diode loads 4 and 5 so that their negative
       conductance cancels the output conductance (ip/rudlo_gm.spice).
     - filter bench, ``cell_go_gm_pct`` beside row dc_gain at every corner.
   * - 3
     - A truncating search with one-sided error ends two codes off.
     - serious
     - Each bank carries a half-LSB unit that is on in mission mode and off during the
       search, and the comparator is reset low before every decision (cmp_reset).
     - search bench, ``code_found``, ``code_best`` and ``code_error`` (row search_code) at
       every corner. The model sweep across one step is pending with the model.
   * - 4
     - The trim step exceeds 3% at the cap-high corners.
     - serious
     - Every MIM capacitor is the same 3.1 by 3.1 um unit, and the step is 2.5% at tt and at most
       2.8% at the cap-high corners.
     - filter bench, row trim_step at every corner, and the planted fault
       bank_bits_swapped.
   * - 5
     - Ripple at 528 MHz exceeds the comparator hysteresis.
     - minor
     - Two-pole smoothing in each detector.
     - detect bench, ``ripple_mv`` and ``toggles`` beside row detection_error at every corner.
   * - 6
     - The search run was shorter than the search.
     - minor
     - 4 MHz tester clock, twelve-edge sequence, 3.5 us run.
     - logic testbench (tests/logic, row logic_bench), which checks done at edge 12, and the
       search bench, which fails unless done rises before the end of its run and prints
       ``done_ns`` (3126 ns at every corner).
   * - 7
     - A missing, late or wrong tone fuses a wrong code without any flag.
     - minor
     - Two check cycles after the search and a valid output (rtl/rudlo_trim_sar.sv).
     - logic testbench cases with no tone, a late tone and a stuck comparator, and
       ``make search-no-tone``, the whole circuit at tt with no tone (doc/notes/search_no_tone.md).
   * - 8
     - The mux loss was not common to both detector paths.
     - minor
     - The divider taps the ladder input after the mux.
     - detect bench, which drives the tone pads through the mux.
   * - 9
     - The input common mode differs from the regulated trip point.
     - minor
     - vcm is the replica's trip point, and every bench takes its source CM from it.
     - filter, im3 and noise benches (sources referenced to vcm), and every row at
       ss_1v71_0c.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 32 42

   * - No.
     - Case
     - Fix
     - Status
   * - 1
     - Re-checking N and N+1 rejects good parts whose envelope difference sits at the
       comparator threshold at one code.
     - The checks read max(N-1, 0), where cmp must be 1, and min(N+2, 31), where cmp must be 0,
       so neither revisits the threshold code.
     - Fixed. The logic testbench has cases in which cmp at the threshold code differs between
       the search and the check.
   * - 2
     - Parts at the slow and fast corners trim correctly but never get valid = 1.
     - N = 0 is accepted when both checks pass. The search bench prints ``valid``, and the
       project's own row search_valid requires it at every corner.
     - Fixed. The search bench gives valid = 1 at all four corners, with N = 1 at ss_1v71_0c and
       N = 27 at ff_1v89_0c, so C_k,u was left as it is.
   * - 3
     - The Go budget allows a DC gain error that puts the search two codes off.
     - Net Go/Gm within 0.3% at every corner, and the fallback decided at 0.1 dB of DC gain
       error from the filter bench.
     - Still open and listed. Net Go/Gm is +0.10% at tt but -1.06% and -1.39% at the slow
       corners and +2.70% at ff_1v89_0c. DC gain is then +0.55 and -0.92 dB there, past the
       0.1 dB at which the fallback must be decided, and the search ends 2 codes off at
       ss_1v71_85c and 4 codes off at ff_1v89_0c. A Go fix in the cell, or the fallback, is
       still to be chosen (doc/notes/cell_go_over_corners.md).

Findings of the review of revision 2
------------------------------------

Revision 2 of the plan added the gain trim on vddx, the divider's 0 dB tap and the two-phase
search. Its review found the cases below, and the first runs of the revision added case 17.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - No.
     - Finding
     - Severity
     - Fix in the circuit
     - Covered by
   * - 10
     - Once the gain is right, the extreme corners end at code 0 or 31 and get valid = 0.
     - serious
     - Phase F makes only the checks that fall inside 0 to 31, and code_edge marks N = 0 or 31.
       Phase G stays strict.
     - logic testbench cases for a part at each end of the cutoff range and for a missing tone;
       search bench at ss_1v71_0c (code 0, edge 1) and ff_1v89_0c (code 31, edge 1), row
       search_valid at every corner; ``make crossings``. The comparator follows the tone in both
       phases there since its pairs compare like nodes of the two detectors
       (doc/notes/comparator_slow_fast_corners.md).
   * - 11
     - A detection offset of the wrong sign cannot be absorbed.
     - serious
     - The cross-coupled pair is 1.28 times the diode loads, so gain code 0 gives Go/Gm of -4.0 to
       -7.1% and code 31 +3.8 to +7.5% over the corners (filter bench, CI run of 6826334). Every
       corner's null lies at least 3.4% of Go/Gm inside both ends (doc/notes/im3_knob_split.md).
     - filter bench ``cell_go_gm_gcode0_pct`` and ``cell_go_gm_gcode31_pct`` at every corner and
       crossing; ``make search-offset``, where +0.5 and -0.5 dB between the detectors end at gain
       codes 21 and 14 at tt and 14 and 6 at ff_1v89_0c, with the best cutoff code
       (doc/notes/search_mismatch_and_offset.md).
   * - 12
     - A negative-gm NMOS pair as the knob runs in weak inversion and compresses.
     - serious
     - The knob is vddx, the supply of half of the cells' own cross-coupled pfets, from
       ip/rudlo_gain_reg.spice, on taps that widen with depth from 1.5 to 11 mV a step.
     - im3 bench at the trimmed gain code (row im3 at every corner), search bench at ff_1v89_0c.
   * - 13
     - The offset does not cancel if the detectors' slope differs between the two tones.
     - serious
     - Each detector's preamp is two AC-coupled stages flat from 100 to 264 MHz.
     - detect bench, e at both tones in one run and ``tone_difference_db`` (own row
       tone_difference, at most 0.05 dB at every corner and sample). The detectors' slopes agree
       within 2% between the tones at three corners and within 5.4% at ss_1v71_0c (detect bench,
       commit 7970940), but the row is missed at three corners and under mismatch,
       because the ladder's own gain at the test amplitudes differs between the tones by 0.12 dB
       at tt (doc/notes/tone_difference.md, pending).
   * - 14
     - The gain residual is a full step and one-sided.
     - serious
     - ghalf adds half a gain step after phase G, through the odd taps of the gain string.
     - logic testbench (ghalf low only in phase G); search bench ``code_error`` at tt and
       ff_1v89_0c (row search_code).
   * - 15
     - Three detect runs under mismatch end without a figure.
     - minor
     - The detect bench reads the comparator's balance from a held sample of its input
       difference, so every sample gives a figure whatever its offset.
     - row detection_error_mismatch, eight figures.
   * - 16
     - The filter bench trims with the ideal code, which leaves out the detection error.
     - minor
     - The search bench prints DC gain and cutoff at the codes it found.
     - search bench ``dc_gain_found_db`` (own row dc_gain_found, +-0.5 dB at every corner) and
       ``f3db_found_mhz`` (rows function and function_typical).
   * - 17
     - The gain trim widens the cutoff spread.
     - minor for the binding rows
     - The fixed MIM went from 4, 48 and 4 to 2, 42 and 2 units a side after ss_1v71_0c trimmed
       to 229.6 MHz (doc/notes/ladder_fixed_mim_gain_trim.md). S is now 1.83 at code 0 and 2.01
       at code 31, and the stretch row (+-5%) is missed at ss_1v71_0c and ff_1v89_0c.
     - filter bench ``f3db_code0_mhz`` and ``f3db_code31_mhz`` at every corner and crossing
       (doc/notes/untrimmed_spread.md, doc/notes/corner_crossings.md).

Findings of the review of revision 3
------------------------------------

Revision 3 of the plan came from a review of the drawn ladder at commit dc224ea and from one
fresh reading of the revised plan. Findings 18 to 23 are from the review, 24 to 28 from the
reading. Where a finding's row is still missed, the row is listed on ``signoff/pending``, and a
plan budget that is missed is named in the finding's note.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 18
     - The IM3 bench drives half the specified tone level.
     - critical
     - Each side carries 25 mV of each tone, 50 mV peak differential, and the bench measures both
       tones at the ladder input after the mux.
     - im3 bench, ``tone_in_mv`` (own row tone_in, 50 mV +-2% at every corner) beside row im3.
       At 50 mV the row read -36.1 dBc at tt, and it is met since the split cell of finding 19
       (doc/notes/im3_bench_level.md).
   * - 19
     - The gain trim costs about 9 dB of IM3.
     - critical
     - The split of IM3 by source (``make im3-split``) finds supply ripple at the tones'
       difference as the main source, and the ripple on vddx - vdda sets it (``make
       supply-ripple``). Half of each cross-coupled pfet now runs from vdda, so the knob turns a
       millivolt into 0.08 to 0.15% of Go/Gm at the trimmed code instead of 0.30 to 0.41%, and Rz
       under the gain regulator's Cc moves its crossing up. IM3 is -41.6 to -53.7 dBc over the
       corners and -40.9 to -43.6 dBc at gain codes 12 to 20 at tt; the stretch row (-46 dBc) is
       still missed at tt and ss_1v71_85c.
     - row im3 at every corner, ``make im3-gain-codes`` (doc/notes/im3_knob_split.md,
       doc/notes/gain_reg_deep_code.md).
   * - 20
     - The untrimmed cutoff spreads 13% under mismatch, and the slow corner cannot trim it.
     - critical
     - A threshold study (``make threshold-sensitivity``) put 9% of it in the reference pair and
       3 to 4% in each of the mirror, replica and error amplifier. Each is now sized for matching
       at its former current density, and the rail draws about 1.2 mA more.
     - own row cutoff_spread_mismatch, the sigma/mean of ``f3db_code0_mhz`` over 8 samples at tt
       (1.29% against 2%), and ``make filter-mismatch`` at ss_1v71_0c and ff_1v89_0c
       (doc/notes/rail_matching.md, doc/notes/filter_mismatch_corners.md).
   * - 21
     - The detection error leaves out hysteresis.
     - serious
     - The detect bench reads e from reset decisions, as the search uses the comparator.
     - detect bench, rows detection_error and detection_error_mismatch at every corner and
       sample (doc/notes/detect_bench_balance.md).
   * - 22
     - Both ends of the cutoff range are already in use at the locked corners.
     - serious
     - Not built. Three attempts met both ends but failed other rows, so they are not the
       product (doc/notes/trim_range_spread.md).
     - own rows trim_reach_code0 and trim_reach_code31 at every corner, missed and on
       ``signoff/pending``.
   * - 23
     - CI would not land on a 2-core machine.
     - serious
     - A budget of 150 CPU minutes for ``make test``. The trims bisect, the detect bench reads
       reset decisions in one short transient a tone, the transients run at larger steps with the
       step's warp read back, and every deck but the noise deck uses KLU.
     - ``.ci/run`` prints the CPU minutes of ``make test`` and of each configuration, and every
       command bench prints its own ``cpu_minutes``. The clean-clone CI run of 7cd0c63 took 143.0
       CPU minutes and 1310 s on 8 cores, within the budget (doc/notes/ci_time.md, README).
   * - 24
     - Bisecting the tone amplitude cannot find balance, because the tone scales both detectors.
     - critical
     - The tone is held and only detector A moves, by a DC current into its first smoothing node.
     - detect bench at every corner and sample, and ``make detect-readback``, a patched copy with
       +0.3 dB between the detectors (doc/notes/detect_bench_balance.md).
   * - 25
     - The gain-trim budgets contradict each other and leave nothing for mismatch.
     - serious
     - The gain string's taps widen with depth, so that five bits reach every corner's null by
       2.83% of Go/Gm (0.5 dB plus 3 sigma) at 0.41% a step on one cell (``make gain-law``). Code
       16 lies between the nulls of ff_1v89_0c and ss_1v71_0c, which trim at codes 12 and 17. In
       the ladder the largest step is 0.151 to 0.158 dB, just past the 0.15 dB of the plan.
     - filter bench ``cell_go_gm_gcode0_pct``, ``cell_go_gm_gcode31_pct`` and ``gain_step_db`` at
       every corner; the step is just missed (doc/notes/im3_knob_split.md), row cell_go pending.
   * - 26
     - Centring the knob gives back the first cut, which misses -46 dBc, and leaves the tone
       difference as it is.
     - serious
     - The one-cell large-signal study (``make cell-swing``) puts the tone difference in the
       cells' Gm expansion at node 1's swing in phase F, about twice that of phase G. The split
       cell meets im3 and brings the tone difference to 0.013 to 0.236 dB over the corners
       (0.022 to 0.303 dB before). Node 1 is not changed yet.
     - rows im3, im3_stretch (a stretch row, missed at tt and ss_1v71_85c), tone_difference and
       tone_difference_mismatch, the last two pending
       (doc/notes/tone_difference_cell.md, doc/notes/im3_knob_split.md).
   * - 27
     - The CPU total rested on prices about half of today's.
     - serious
     - Every bench is priced from a measured run at tt, and each prints its own CPU time. A
       stand-in for the gain string saved about 5% of an IM3 transient, while an R-2R selector
       study read the search bench at 4.8 against 7.0 CPU minutes at tt. The split cell's string
       law keeps the tap tree (doc/notes/gain_selector.md).
     - doc/notes/ci_time.md and the CPU minutes that ``.ci/run`` prints. In the CI run of 7cd0c63
       detect costs 3.5 to 8.5 and search 8.4 to 8.7 CPU minutes a run, against the 6 and 6.5 of
       the plan, without the smaller selector.
   * - 28
     - A gain code fused away from the null drifts far past 0.5% of Go/Gm over temperature.
     - serious
     - Not built yet. A gain step that is flat over temperature, from a replica of the
       cross-coupled pfet. With today's taps a code fused at 27 C holds DC gain within -0.26 to
       +0.49 dB at 0 and 85 C, a change of up to 0.44 dB against 0.17 dB of the plan.
     - ``make gain-drift`` (doc/notes/gain_code_drift.md); the plan's 0.17 dB is missed.
