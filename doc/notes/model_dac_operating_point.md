# Model: DAC block run without an operating point at slow_cold

The model's DAC block run holds every DAC node on a source and reads the capacitance matrix from four ac runs, with both samplers in hold so that their off reset switches load the top nodes. At slow_cold every one of the 30 mismatch samples ran for 85 to 95 s and then printed no ac result, because the operating point failed after dynamic gmin, source and true gmin stepping (first all-corner model run, 2026-12-22). The runs failed as they should, with no figure.

In hold the sampler's gate_m and low_rail nodes are held only by capacitors and off devices, so they have no dc path. `.option rshunt=1e12` gives every node 1 TOhm to ground, which is a millionth of the susceptance read at 1 MHz. The operating point then converges in one gmin step at every corner, and the whole DAC run takes about 0.7 s.
