# Convert and restart: run time

With the shared drive enable the convert bench fell to 10.7 to 12.4 minutes of CPU a corner on the extracted DAC (reltol 1e-5, xtrtol 7, 2026-12-22, machine shared with other simulations), against the 10 minutes budgeted, and restart to 15.6 minutes against 12. About 2,800 time points a microsecond are accepted and another 30% rejected, most of them around the clock edges and the bridges' breakpoints, so the cost follows the tolerance more than the circuit.

The first 5.5 us of convert at typ were run with four settings (2026-12-22). A higher Newton iteration limit (itl4 30) changed nothing. reltol 2e-5 took 15% fewer time points and trapezoidal integration 20% fewer. Both ran the whole fast_cold deck through with the same codes, READY and trim code as reltol 1e-5 (code error 1 LSB), in 620 s against 746 s.

Neither holds at every corner. With reltol 2e-5 convert stopped with 'timestep too small' at 7.95 us (slow_hot) and 8.07 us (slow_cold), and with trapezoidal integration at 8.07 us (slow_hot), both in the last trials of the start-up search, where the latch regenerates from well under a millivolt. Trapezoidal integration ran typ, slow_cold and fast_hot through in 532 to 592 s. The benches keep gear integration at reltol 1e-5 with xtrtol 7, and their CPU time stays over the budget, which is listed as open. The whole-circuit benches' CPU time is printed by CI for every run, and the README keeps the table.

KLU at reltol 1e-5 with xtrtol 7 (2026-12-22, signoff sim, runs side by side with the default solver). It ran through at typ, slow_hot, fast_cold and fast_hot with every code, trim code and power figure unchanged, but saved only 0.5 to 3% of CPU, and it stopped with 'timestep too small' at slow_cold 13.6 us into the run, in the third conversion. A typ pair with `rusage all` shows why: KLU cut factor and solve from 40.9 to 27.9 s, while device evaluation (matrix load) took 541 s of the 593 s. The deck keeps ngspice's default solver. The runs took 561 to 632 s a corner with other simulations on the machine, so the 600 s budget of the longest corner is still at risk.
