# Driver device count against the whole-circuit run time

The driver has 36 transistors, so the 22 drivers hold about 800 of the converter's PSP instances. The whole-circuit convert bench spends nearly all of its time evaluating devices, about 20 ms a time point with 600 instances, and a run at typical took 13.5 minutes even with a 14-transistor driver.

A 14-transistor driver was tried to bring the run time down. Its hiz release used one inverter with a starved 0.15/6 um pull-up, its bit delay was folded into a 0.3/4 um NAND pull-down stack, and break-before-make came from the skew of the two gates without an interlock. The settle bench's sampling error stayed within the limit (0.054 to 0.14 LSB over the five corners), but at fast_hot the residue after the first trial was 6.8 LSB against 0.07 LSB with the full driver. The long-channel gates loaded the enable node, the plates floated for 15 ns after the sampling switches opened instead of 2 ns, and top_m sat below ground long enough for the reset switch to leak.

The 36-transistor driver was kept. The convert bench therefore takes longer than the 8 minutes budgeted for it, and the CI time is planned around that.

The timing that every driver repeated now sits in one drive_enable block a side: the starved hiz release delay and the enable and disable signals. The MSB and sampling-unit drivers are a nand, a nor and the output pair (10 transistors), and the LSB drivers, which never go to high impedance, are two nands and the output pair (driver_lsb, 10 transistors). The 22 drivers and two enables hold 248 transistors against 792, and the convert bench at typ took 10.4 minutes of CPU on a loaded machine against 23.5 (2026-12-22, schematic DAC).
