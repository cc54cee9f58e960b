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

Second round (2026-12-23). Nearly every time point of trim and shift is set by the 0.08 ns step limit (a shift run at typ accepted 17,395 points for about 1.4 us of transient), and 89% of a point's CPU is device evaluation, so the cost of a run is its number of decisions times the cost of evaluating its transistors.

- Stand-ins for the logic's static outputs, kept. The trim bits, the search bit and en_n were each driven through a sg13g2_buf_1, 32 of the trim run's 189 transistors (157 without them), although the logic changes them only while the comparator resets. Each is now a source behind 2 kOhm, about a buf_1's output resistance, in trim, shift, probe and both halves of view_check. Run side by side (signoff sim of shift, four corner runs at once, 8 samples each), shift took 31.2 to 39.6 s a run at typ against 38.5 to 47.8 s, and 38.6 to 45.2 s at slow_cold against 46.6 to 55.0 s: 14% less in all at typ and 17% at slow_cold. The mismatch draws follow the order of the devices in the netlist, so each numbered sample is a new draw and the codes moved by a step or two; every row was met in both. The run of trim, shift and probe at the five corners and of trim and shift at the three crossings (signoff sim, 138 runs, 2026-12-23) met every row with no stalled cycle.
- The residual bisection's window placed from di_diff, as the end-code probes of the trim bench do, not kept. With a trace of di_diff added to a scratch copy of the shift bench (signoff sim, typ, slow_cold and fast_cold, 8 samples each, 2026-12-23), the trip point after the supply move, predicted from its first decision with the gain and the di_diff at the trip found at the corner, missed by up to 0.53 mV, and after the temperature move by up to 0.91 mV, since the latch's share of the trip point moves with temperature and supply. A window that holds such a miss is as wide as the ±1.6 mV window that the five steps bisect now, so it saves no decision; a second probe would measure the new gain and cost the decision that it saves.
