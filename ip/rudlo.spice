* Rudlo netlist for standalone use: every block of ip/
.include rudlo_gm.spice
.include rudlo_trim_bank.spice
.include rudlo_rail.spice
.include rudlo_gain_string.spice
.include rudlo_gain_reg.spice
.include rudlo_mux.spice
.include rudlo_divider.spice
.include rudlo_detector.spice
.include rudlo_comparator.spice
.include rudlo_ladder.spice
.include rudlo_top.spice
