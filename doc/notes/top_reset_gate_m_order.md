# Top-plate reset: gate_m raised over a low rail still below ground

When rst_top rose, gate_m went to VDD about 0.6 ns before kick lifted low_rail from -0.35 V back to ground, which put 1.46 V across the gate_m pull-down and its clamp at typ. The node between the two PMOS of the pulse gate floated as rst_top rose and was kicked 0.2 V above VDD.

gate_m's pull-up is now enabled by nand(rst_top, kick), so it rises only after kick and still falls with rst_top. The PMOS on rst_top moved to the output side of the pulse gate, and in the new nand the device on kick sits on the output side, so no stack node floats when its upper device turns off.

The stress bench then showed top_m overshooting to about 0.95 V at slow_hot when the plates of a lower bit rise before those of the bit above fall, against gate_m held about 0.3 VDD below ground (Vgd 1.32 V for 7 ns). The kick capacitor is now 7 x 7 um, which holds gate_m about 0.2 VDD below ground. The switch then leaks a few nA/um at fast_hot with M at -0.14 V, against 0.39 nA/um at -0.3 V and 134 nA/um at 0 V.
