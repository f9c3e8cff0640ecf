# Trim logic through the OpenROAD flow

rudlo_trim_sar goes from RTL to GDS through the stock OpenROAD-flow-scripts on the sky130hd
platform (sky130_fd_sc_hd). flow/run.sh calls the flow's own Makefile with flow/config.mk and
flow/constraint.sdc and leaves everything in build/flow. `make flow` runs it alone, and the flow
bench (benches/flow.py) runs it under signoff and reads its reports.

## Set-up

- Yosys reads the RTL through read_slang and maps it with the platform's typical Liberty.
- The clock is the 4 MHz tester clock (250 ns). Inputs and outputs get 20% of the period, with
  min delays of 0. cmp is launched at the falling edge, when the comparator is released, and
  arrives 50 ns later. Outputs drive 50 fF, about the gate of the test path's 29 um switch.
- The core is placed at 30% utilisation and a placement density of 0.6.
- After synthesis the flow loads two corners, ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), from
  the kit's sky130_fd_sc_hd Liberty. They bracket the filter's 1.71 to 1.89 V and 0 to 85 C.
  Every repair step works on both, with a hold margin of 0.1 ns.
- The SDC derates every cell and net delay, on clock and data paths, by 0.95 early and 1.05
  late at both corners. Setup and hold times of the cells are not derated.
- After routing, OpenRCX extracts the layout with the platform's rules, and the slacks are
  timed on those parasitics. flow/corner_slack.tcl writes the worst setup and hold slack of each
  corner once the extraction is read.

## What the bench checks

The bench prints violations, setup_slack_ns and hold_slack_ns, the worst of the two corners,
and the figure of each corner. violations is the sum of the markers in the detailed router's
DRC report and the nets that the antenna check after routing finds. The marker count must equal
the router's last count in its log. The final SDC must carry exactly the 0.95 and 1.05 derates.
A missing report, a line it cannot read, a corner missing from the slack report or a slack that
says no path was timed fails the bench. tests/test_flow.py holds the parsers to reports with
known answers, among them a route stopped after two iterations with 28 markers.

## Results

From `signoff sim signoff/rudlo.toml flow` on commit fc90553, 2026-12-24, on the routed and
extracted layout:

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 71.143 ns | 73.831 ns |
| worst hold slack | 0.681 ns | 0.207 ns |

- The route has no DRC marker and no antenna violation. The router started at 70 violations
  and was clean in its fourth iteration.
- The worst setup path runs from cmp to trial[0] at the slow corner. The worst hold path is the
  test_en synchroniser at the fast corner.
- The die is 91.5 um square. It holds 47 flip-flops, 191 gates and inverters, 8 clock buffers
  and inverters, 50 repair buffers, 102 taps and 732 fill cells. All but the fill cells cover
  40% of the core.
- The run took 1.97 CPU minutes and 141 s on two threads. A run of the same flow just before
  that commit gave the same figures in 1.39 CPU minutes and 84 s.

## Not checked

- The parasitics are the platform's one nominal RC corner, so the slacks have no maximum or
  minimum RC.
- The GDS was not run through KLayout's or Magic's DRC, and no LVS was run. The flow's
  `make lvs` fails as installed.
- The routed netlist was not simulated, and no equivalence check against the RTL was made.
