# DAC bench: top plates driven out of their range

The first cdac_bridge deck let the top plates float from the operating point and stepped the N bottom plates down from VREF. The operating point left top_mp at 0.08 V instead of VRST, set by the leakage of the off reset switches. Stepping all N LSB plates down from VREF then pulled top_ln about 0.85 V below VRST, well below ground, where the N-side top_l reset switch conducts, and the N side read -3.29 LSB against -0.44 LSB on the P side (typ, extracted).

The deck now resets the top plates through the sampler's switches until 10 ns, holds the LSB plates at ground through the reset as in track, and raises the N LSB plates with the first trial before it measures them falling. The M nodes now stay between 0.27 and 0.73 V and the L nodes between 0.30 and 1.17 V (typ), within the ranges that the converter itself sets, and both sides agree to 0.0005 LSB.
