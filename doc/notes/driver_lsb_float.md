# Driver: LSB plates floating at the sampling edge

The first cut of the shared drive enable gave every driver the same pull-down gate, nor(bit, disable), with disable tied low on the LSB drivers. On the N side the LSB bits rise on the edge that ends track, so their NMOS turned off at once while the PMOS waited for the enable. The plates floated while the top_l switch was still opening, the NMOS channel charge pulled them to -30 mV, and top_ln was released about 25 mV low. The settle bench read 0.21 LSB at typ against 0.0077 LSB after the fix (schematic DAC, 2026-12-22).

The LSB drivers are now their own cell, driver_lsb, whose pull-down gate is nand(bit, enable). A plate stays grounded until the enable rises, which comes after the top plates and the sampling switches have opened.
