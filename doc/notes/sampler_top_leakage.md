# Sampler: top_m reset switch leakage below ground

Near full scale the first trial drives top_m to about -0.14 V. With its gate at 0 V the top_m reset switch then has a positive gate-source voltage and leaks from VRST into the floating top plate. At fast_hot a 3 um switch moved the sampled difference by 4.3 LSB within 90 ns of the first trial, against 0.05 LSB at typ. Longer channels leak more per micrometre in this kit, and narrower switches break the 5 ns track time constant.

The gate of the top_m switch is now pulled below ground in hold. A short pulse grounds it through low_rail, and a capacitive kick then moves low_rail and the gate by about 0.3 VDD below ground. The clamp that holds low_rail at 0 V in reset has its gate on the switch gate, so it stays off below ground. With the switch widened to 4 um for the time constant, the residue of a full-scale input at the final code is 0.07 LSB at fast_hot and at most 0.01 LSB at the other corners (settle bench).
