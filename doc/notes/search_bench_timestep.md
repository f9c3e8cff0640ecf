# Search bench stopped with "Timestep too small"

The whole-circuit transient of the search bench stopped at 150 ns, exactly where the tester's
test_en edge began, with "Timestep too small ... trouble with node vrxn#branch" (in another
variant, adac#branch). With test_en held high from the start it stopped instead at the first
falling clock edge, 250 ns. The same deck ran through without the tone or without the d_cosim
instance.

Cause: the tester sources had 100 ps edges whose breakpoints fell on the 40 ps time-step grid,
while the bridges and d_cosim schedule their own events 100 ps apart. ngspice then landed a time
point within about 1e-22 s of a breakpoint and could not step. Neither `.options minbreak=1e-12`
nor Gear integration helped over the whole 3.3 us run.

Fix: the tester's clock, reset and test_en now have 1 ns edges, which a tester gives anyway. The
bridges keep their 100 ps edges. The full run then completes at tt and the search ends with
done at 3.13 us (scratch run of the search deck at tt, schematic netlist). A run with tmax 10 ps
also got past the edge, at twice the cost, and was not kept.
