# Driver and drive enable: channel charge of the long devices at edges

The drivers delay the turn-on of their output devices with long PMOS in their gate stages (0.15/2 um in series in the MSB drivers, 0.3/1 um in parallel in the LSB drivers), and the drive enables starve their inverters with 0.15/6 um devices. When such a device switches, the simulator's quasi-static model hands part of its channel charge to its drain, and a small internal node moves far past the rails for a few hundred ps. The MSB drivers' down_1 falls to -2.9 V when bit falls (4.1 V Vds at typ, 5.5 V at fast_hot), the LSB drivers' down rises to 1.56 V when bit rises, and the drive enables' track_1 falls to -0.67 V when track falls.

Not fixed yet. The long devices are to be kept on as resistors, gate at a rail and one end on the supply, with short devices doing the switching, so that no long channel forms or collapses at an edge.
