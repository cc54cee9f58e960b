# Sampler: contention in the boot-gate discharge at the end of track

At the end of track the discharge cascode pulled boot_gate down while boot_bottom was still held at vin, so boot_gate stayed a boost above vin with the cascode's source already at ground. The cascode carried contention current at Vds of up to 1.49 V at slow_cold.

A 2.5 um device on hold_late now grounds boot_bottom as hold starts, so boot_gate first drops by vin, and the discharge (xmoff and the cascode's precharge, both on hold_4) turns on two stages later. Three details came out of the runs. With the precharge left on hold_late, the cascode node floated for two stages and was kicked above VDD (xmoff Vds 1.29 V at typ), so both devices moved to hold_4 as one inverter. The settle bench steps the input down in hold, and the switch gates coupled boot_gate to -0.17 V against the weak 0.3/0.26 um xmoff, so xmoff is now 1.5/0.13 um. A 3 um early device dropped boot_bottom faster than boot_gate followed through xmtop and stressed xmbottom, while 2 um left boot_gate high for the discharge. On the settle bench the cascode's Vds is now 0.80 to 0.87 V at the five corners against 1.35 to 1.49 V before.

The early device moves the bottom plates as hold_late rises, which is where settle read the sampled charge, so the figure there depended on a few tens of ps. settle now reads it as track_late falls, one stage earlier, with the top plates already open.
