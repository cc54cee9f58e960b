# Comparator: input pair stressed after the decision

Once the latch had decided, the pair carried no current, the tail rose to VDD and the winning di followed. With one input below ground near full scale (M at -0.13 V, about -0.25 V for an input beyond full scale), the input PMOS kept |Vgs| and |Vgd| of 1.42 to 1.62 V for 55 to 60 ns of every such cycle, over VDD + 0.1 V at every corner. Releasing the tail alone does not help, because a released tail floats at VDD.

The comparator now resets itself once the output latch holds the decision. stop is set by either inverter after the lat nodes and cleared while clkb is high, and reset (clkb or stop) drives the tail and the four reset devices, so the tail discharges through the pair to about the lower input plus |Vt|. The decision comes 0.09 to 0.21 ns later because of the two added gates.

Three failures came out of the runs. An o21ai form of the hold left the node between its two NMOS floating when clkb rose, and charge injection took it 0.2 V below ground (1.52 V at fast_cold), so the hold is a nand3 and nand2 loop in which the input that turns off last is on the upper NMOS. The output latch had the same fault (1.53 V Vds for 61 ns at fast_cold), mended by swapping the inputs of its nand2 cells. The noise bench's operating point, with clkb held low, found the new hold set or half set at three corners and gave nonsense figures, so a noiseless resistor clears it for the noise analysis, as the di holds are set.
