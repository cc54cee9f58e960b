# Stress bench: timestep too small at slow_cold

At reltol 1e-4 the stress bench stopped with 'timestep too small' at slow_cold at 2.616 us, in a decision with one input 0.5 V above the other, where one lat node rises a little and falls back while the other regenerates. reltol 3e-5 stopped earlier (0.49 us), and 100 iterations a time point (itl4) and trapezoidal integration stopped as well. A 1 ns step limit at reltol 1e-4 ran through, with 8,743 time points, and reltol 1e-5 ran through with 11,988. The bench uses reltol 1e-5, as convert and probe do, and follows the second conversion through its first five cycles only, because the end of the first conversion shows the same edges on the other side.
