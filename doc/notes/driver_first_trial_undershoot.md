# Driver: top_m undershoot on the first trial

When the sampling switches open, their gate charge lands on the floating plates and pulls them and top_m down by up to 0.35 V. On the first trial the plates that go to ground then moved faster than the plate held at VREF, because the NMOS side switched first and harder. top_m fell to -0.45 V for a few nanoseconds and the reset switch and its junction discharged it, which cost tens of LSB in the settle bench at fast_hot.

The driver now turns its NMOS on 3 to 4 ns after its PMOS side, through a long PMOS stack in the NOR gate, and softens the PMOS turn-on. The PMOS was widened to 2 um. The undershoot is now about -0.23 V at fast_hot and -0.32 V at slow_cold, and with the top_m switch gate below ground it no longer moves the residue.
