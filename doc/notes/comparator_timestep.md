# Comparator: timestep failures in the trim testbenches

The trim and shift testbenches stopped with "Timestep too small ... trouble with node vdd" in about half of the runs. Every failure came during a slow regeneration of the latch, mostly in a bisection transient whose input lay close to the trip point, and a failing transient failed again when run on its own. The step was at its limit of 0.2 ns while the difference of the lat nodes grew e-fold every 0.15 ns, so the growth rate of the regeneration times the step was near the value at which the second-order Gear step has a singular Jacobian. A sweep across the trip point of one mismatch sample also showed non-monotonic decisions within a few microvolts at reltol 1e-4. An estimated supply capacitance, rshunt, KLU and trapezoidal integration each moved the failure elsewhere without removing it.

The trim and shift testbenches now run with reltol 1e-5, and the bisection transients with a 0.1 ns step limit, below the latch's regeneration time constant. The bisection stops at 30 to 80 uV, which is far finer than the figures need and keeps the number of decisions near the trip point small.

The shift and probe testbenches make every decision of one temperature in a single transient, which is paused after each decision while the next trim code or input is set. At reltol 1e-4 with a 4 ns step limit that transient stopped with the same message during the search at slow_cold (the 22nd decision, then again after the 63rd, 90th and 98th when started anew) and during tracking at fast_hot, and a 0.5 ns step limit only moved the failure later. Both testbenches run at reltol 1e-5, at which the whole shift run at slow_cold went through with the same codes as a run with the logic's 125 ns clock.
