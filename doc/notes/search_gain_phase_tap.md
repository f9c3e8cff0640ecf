# Phase G balanced at −3 dB of DC gain

The first whole-circuit run of the two-phase search with the gain regulator wired (signoff sim search at tt, schematic blocks with the extracted ladder, tmax 50 ps) ended with valid 1 and a cutoff far off:

| Figure | Value |
|---|---|
| gain_code | 28 |
| dc_gain_found_db | −2.99 |
| code_found | 0 (code_edge 1) |
| code_best | 8 |
| f3db_found_mhz | 308.1 |
| done_ns | 5375.8 |

The logic did what it must. At the edges that end the gain decisions the envelope difference (env_out − env_in) read 197 mV at gain code 0, then 60, 17, −0.4, −6.7 mV at codes 16, 24, 28 and 30, so the search kept 16, 24 and 28 and stopped at G = 28. The checks at 27 (cmp 1) and 30 (cmp 0) passed. In phase F the output stayed 76 to 162 mV below detector B at every code, so N = 0.

Cause: ip/rudlo_divider.spice has the gain_phase pin but no 0 dB tap yet, so detector B reads the −3.01 dB tap in both phases. Phase G then balances where DC gain is −3 dB, which the gain regulator reaches at code 28 at tt, and phase F sees a 264 MHz response 3 dB lower again, below the divided input at every code.

The other corners show the same (signoff sim search at one corner each, --samples 0, tmax 120 ps, schematic blocks with the extracted ladder, commit 281b6a5). The tt run at 120 ps gave exactly the figures above.

| Corner | gain_code | dc_gain_found_db | code_found | code_best | f3db_found_mhz | valid | edge |
|---|---|---|---|---|---|---|---|
| tt | 28 | −2.99 | 0 | 8 | 308.1 | 1 | 1 |
| ff_1v89_0c | 19 | −2.92 | 0 | 27 | 403.6 | 1 | 1 |
| ss_1v71_0c | 24 | −2.75 | 0 | 0 | 217.4 | 1 | 1 |

Fix: the divider's 0 dB tap, selected by gain_phase with the same gates and load as the −3.01 dB tap. Nothing changes in the logic or the search bench. The run also shows that phase G alone cannot tell a wrong tap from a lossy part, because a part that balances inside the gain range passes its checks. A DC gain near −3 dB at the found codes (dc_gain_found_db) is the figure that shows it.
