# Net cell output conductance over corners

The cross-coupled inverters 3 and 6 are 1.12 times the diode loads 4 and 5, so that their surplus
negative conductance cancels the output conductance of inverters 1, 3 and 4 at tt. The
cancellation holds only where gds/gm has its tt value. The filter bench (signoff sim filter at
each corner, schematic netlist, rail of rail_headroom_ss0c.md) gives:

| Corner | cell_go_gm_pct | dc_gain_db | Search code found / best |
|---|---|---|---|
| tt | +0.10 | +0.00 | 16 / 15 |
| ss_1v71_85c | -1.06 | +0.36 | 5 / 3 |
| ss_1v71_0c | -1.39 | +0.55 | 1 / 0 |
| ff_1v89_0c | +2.70 | -0.92 | 27 / 31 |

A positive figure is a lossy cell. DC gain falls about 0.35 dB for every 1% of Go/Gm, close to
the 4 Go/Gm of the plan. The filter bench first printed this figure with the opposite sign,
because it took the current that the output sources deliver as the current into the cell. The fixed
divider turns that into a searched code that is too high where the gain is high and too low where
it is low, so the row search_code (at most 1 code) is missed at ss_1v71_85c and ff_1v89_0c. The
rows dc_gain and cell_go are missed at the same corners.

Cause: gds/gm of pfet_01v8 at L 0.18 changes by a factor near 2 over the corners (0.037 to 0.047
at ss and 0.069 to 0.077 at ff_1v89_0c in the gm/ID tables, against 0.050 to 0.059 at tt), and
the pfet dominates the output conductance, while the compensation of inverters 3 and 6 is a fixed
share of gm. A change of the 3,6 to 4,5 ratio
only shifts the spread of about 4.1% as a whole, while the dc_gain row allows about 2.9%, so no
ratio meets it at every corner. A longer pfet would cut gds/gm but needs more supply than the
rail has at ss_1v71_0c.

Not fixed yet. The ways open are a Go tuning in the cell (inverters 3 to 6 on a supply of their
own, set by a replica whose net output conductance is held at zero) or the plan's fallback, a
passband tone that sets a fine divider tap before the search.
