# Logic outputs wrong before the first clock edge

With rst_n low from the start of a run, the verilated logic held rst_top and en_n at 0 until the first rising clock edge, 62.5 ns into the run. Verilator treats the initial value of an input as no change, so the falling edge of rst_n that triggers the asynchronous reset never occurs at time zero, and the flip-flops keep their zero initial state until a clock edge samples the reset. The library is now built with `--x-initial-edge`, which makes the initial values count as edges. The reset then takes effect at the first evaluation, and the outputs reach their reset levels 0.16 ns into the run (the d_cosim delay and the bridge edge).
