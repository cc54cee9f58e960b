# Driver and drive enable: channel charge of the long devices at edges

The drivers delay the turn-on of their output devices with long PMOS in their gate stages (0.15/2 um in series in the MSB drivers, 0.3/1 um in parallel in the LSB drivers), and the drive enables starve their inverters with 0.15/6 um devices. When such a device switches, the simulator's quasi-static model hands part of its channel charge to its drain, and a small internal node moves far past the rails for a few hundred ps. The MSB drivers' down_1 falls to -2.9 V when bit falls (4.1 V Vds at typ, 5.5 V at fast_hot), the LSB drivers' down rises to 1.56 V when bit rises, and the drive enables' track_1 falls to -0.67 V when track falls. In the drive enable the starving device sat behind its switch, so its channel collapsed during track and formed again from track_1 at the release.

Not fixed yet. A first cut outside the project kept each long device on with its source on the rail and its gate on the other rail, switched with short devices, and took the delay from PMOS gate capacitors on the slow nodes. An always-on resistor alone gives almost no delay (0.8 ns release instead of 3.1 ns), because the old delay was the charge that formed the long channels. That cut brought the drive enables within VDD + 0.1 V at every corner and the drivers down to 1.34 V at typ and 1.49 V at fast_hot, still over, with 60 more devices and about 5% more CPU on the stress bench. What it left over is on the DAC side: when the N side's bits 4 to 1 fall together, the bit-0 plate is pulled to -0.14 V through top_ln past its 0.5 um NMOS (1.34 V Vgd at typ, 1.49 V at fast_hot), and on a trial where bits 9 and 8 rise together bit 8's plate overshoots VREF to 1.185 V at slow_hot.
