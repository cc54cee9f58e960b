# Shift: timestep stall at slow_hot

In the fresh-clone sign-off run of commit 0c36c79 (2026-12-22), the shift testbench stopped in mismatch sample 2 at slow_hot with "Timestep too small ... trouble with node vdd" at 0.39 us, before its ninth decision, so that run has no figure for offset_shift and offset_drift. The other 39 runs at the five corners, and all 24 runs at the crossing corners, ran through. The run had the trim array's 1.28 um units, which the shift testbench's earlier runs at the five corners did not have.

The trim testbench met the same stall in its continuous run (see the note on the trim testbench's timestep stalls), where the truncation error let steps of 2 to 3 ns leap over the input pair's integration into the regeneration, and a step limit cured it. The shift testbench has no step limit yet. It is not changed here, because a limit costs CPU in every shift run and the sign-off is already over its CPU budget; the run is listed as open.
