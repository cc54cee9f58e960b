# Trim testbench: timestep stall on the supply rail capacitor

The trim testbench runs the search and every bisection as one transient of clock cycles, stopping at the end of each decision to set the next trial. At reltol 1e-4 with a 50 fF rail capacitor on vdd behind the 1 Ohm source, four of eight mismatch samples at typ stopped with "Timestep too small ... trouble with node vdd" during a regeneration close to the trip point (trim, typ, samples 1, 4, 5 and 6). The capacitor and the source form a 50 fs time constant, far below any step the latch needs.

The rail capacitor is removed from the trim testbench. The failing cycle of sample 4 then ran through, and so did all eight samples at typ. A cycle that stops early is still caught: the testbench checks that every cycle reaches its stop time and prints no figure otherwise.
