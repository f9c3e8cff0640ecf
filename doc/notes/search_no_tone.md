# Search with no tester tone

`make search-no-tone` runs the search bench at tt with the tester's tone at zero amplitude
(RUDLO_SEARCH_TONE=0). The whole circuit, with the logic in d_cosim, then gave:

| Figure | Value |
|---|---|
| code_found | 24 |
| code_best | 15 |
| f3db_found_mhz | 226.4 |
| valid | 0 |
| done_ns | 3126 |

The comparator does not sit at one level without a tone. The two envelopes rest at slightly
different levels, so it compares rest levels, and the search wanders to code 24. At least one
of the two checks, at codes 23 and 26, then reads the wrong level, so valid is 0 as it must be. The rows
function, search_code and search_valid are missed in this run by design, and the make target exits
with the status of that run (1).
