# Calibration benches: CPU time on the whole frontend

The trim, shift and probe testbenches instantiated the whole frontend, whose 22 drivers, two drive enables and two bootstrap circuits hold a steady state while the comparator calibrates. Every one of their transistors was still evaluated at every Newton iteration of every time point, and the 0.1 ns step limit that the latch's regeneration needs gives at least 400 time points a decision. These testbenches held about 72% of the whole sign-off's CPU time, which took 297 to 433 minutes against the 180 minutes that a 2-core CI run allows.

Fix. The DAC and both top-plate resets are one level, dac_array, from which the frontend is built. The calibration view holds dac_array's bottom plates with the drivers' output pairs only, in the state that the logic leaves, and trim, shift and probe simulate it. The top-plate resets moved out of the sampler into a cell of their own (top_reset) for this. Run side by side at typ with two mismatch samples (signoff sim, 2026-12-22), the trim testbench took 28 to 31 s of CPU a sample on the view against 82 to 90 s on the whole frontend, and 37 s against 75 s at the nominal sample, whose raw offset differed by 0.06 uV between the two. The view_check testbench holds the trip points of both within 0.1 mV at every corner.

Attempts that were not kept, each run side by side with the view at 40 ns (signoff sim, typ, 2026-12-22):

| Change | CPU a run | Figures |
|---|---|---|
| KLU (`.option klu`) on the trim testbench | 44.8 to 47.9 s against 42.9 to 47.2 s | equal within 0.01 uV |
| comparator cycle of 28 ns in place of 40 ns, trim | 45 to 52 s against 51 to 58 s | raw offset moved by 0.05 to 0.09 mV, one run took 30 decisions in place of 24 |
| the same, shift | 52 to 59 s against 56 to 62 s | one residual moved from 0.25 to 0.15 mV |

KLU pays only where the matrix is large, and the view leaves about 160 transistors. The shorter cycle leaves less time for L, which its 12 kOhm reset charges with a 25 ns time constant, to settle after a change of the trip voltage, so the trip points move, and it saved at most 10%. The machine was loaded with other runs during these comparisons, so the absolute figures are high. Both testbenches keep the 40 ns cycle and ngspice's default solver.
