# Garbled d_cosim outputs from a wide port

A first wrapper packed all 42 outputs of the logic into one vector. The run gave nonsense levels, for example rst_top low during reset and bitp reading 4 during calibration. The Verilator shim of ngspice 45 selects a port bit with `1 << i` on an int, which is undefined for bit 32 and above, so a port wider than 32 bits cannot be read. The wrapper now has two output vectors of 23 and 19 bits. Verilator orders the model's ports by width class and keeps the declaration order within a class, so both vectors are kept in the 17 to 32 bit class to hold the pin order of the d_cosim instance.
