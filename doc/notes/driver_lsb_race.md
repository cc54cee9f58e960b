# Driver: LSB plates racing the top-plate switches

The LSB drivers never go to high impedance, and the logic sets the first trial on the same clock edge that opens the top-plate switches. Without a delay in the driver, the N-side LSB plates rose before the top_l and top_m switches had opened, and the bridge coupled that step into the sampled charge: 1.56 LSB at typ and 1.4 LSB at slow_cold.

Every bit now passes a starved stage of about 1 ns inside the driver, so no plate moves before the top plates float.
