# Model: trim step read through leaking switches at fast_hot

The comparator block run finds the trim step from the capacitance on di_p and di_n at trim codes 0 and 63. Read at 1 MHz, the capacitance changed by only 14 fF at fast_hot against 150 fF at typ, so the trim reach came out at 5 to 6 mV and the tracked codes spread from 9 to 57 (all-corner model run, 2026-12-22). An open trim switch leaks at 125 C on fast devices, and at 1 MHz its 2.7 fF unit then looks grounded, as if the switch were closed.

The comparator integrates for 2 to 4 ns, so the capacitance that matters is the one seen at a few hundred MHz. The trim runs now read it at 100 MHz, where the reach is 75.8 mV at fast_hot (the trim bench gives 78.9 mV), and the DAC runs stay at 1 MHz.
