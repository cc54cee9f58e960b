# Logic: L kicked below ground as the LSB plates dropped at the start of track

The logic cleared every bit at the edge that starts track, while the top_l reset switch (about 12 kOhm through its cascode) already held L. Dropping up to 31 LSB units from VREF to ground through the bridge took L to -0.35 V at typ and fast_hot, forward-biasing the junctions on L, and put 1.67 V across the top_l reset cascode for 4 to 10 ns at every corner.

The logic now clears the LSB bits of both sides at the edge that decides bit 0, while L and M still float, and raises rst_top one edge later. A floating L returns to about VRST for every code, because the LSB array holds no input charge, and the reset switch then closes on a few tens of mV. The MSB plates keep the last code until track, and DOUT takes the decided code, not the cleared plates. The logic bench checks the plates and rst_top in cycles 13 to 15, and the calibration view holds the LSB plates at ground.
