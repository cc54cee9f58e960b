# Comparator: output latch memory

The first output latch was a pair of kit NOR gates driven directly by the StrongARM's lat nodes. The input capacitance of a NOR gate depends on the state of its output, so each lat node saw a load that followed the previous decision. With the trim balanced, the trim testbench at typ gave alternating decisions (0, 1, 0, 1) at zero input, and the first decision after the operating point came out about 5 mV off, because the operating point leaves the NOR latch at its metastable point.

The lat nodes now drive one kit inverter each, whose input sees the same state at the start of every evaluation, and the inverters drive a kit NAND latch. The trip point then agrees within 0.01 mV for the first, second and third decision after the operating point. The testbenches still start the latch in a set state with `.ic`, because an operating point with both NAND inputs high settles on the latch's metastable point.
