# Driver device count and the whole-circuit run time

The first driver had 36 transistors: two starved delay stages for hiz, a 1 ns bit delay and a NAND3/NOR3 pair whose third inputs interlocked the output devices. With 22 drivers that is about 800 PSP instances, and the whole-circuit convert bench spends nearly all of its time evaluating devices (about 20 ms a time point with 600 instances). A convert run at typical took 13.5 minutes even with a 14-transistor driver.

The driver was cut to 14 transistors. The hiz release delay is now one inverter with a starved 0.15/6 um pull-up, the bit delay is folded into the NAND's 0.3/4 um pull-down stack (the PMOS turns on slowly, after the top plates have opened), and break-before-make comes from the skew of the two gates instead of an interlock. A 1 um NAND stack was tried first and gave a sampling error of 1.42 LSB at typ (settle bench), because the LSB plates on the N side moved before the top plates were open. The 4 um stack brought it to 0.098 LSB at typ and 0.138 LSB at fast_cold.
