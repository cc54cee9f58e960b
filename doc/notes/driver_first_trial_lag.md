# Driver: first-trial lag with two-input gates

With the hiz delay moved into the shared drive enable, the driver's gates shrank from three inputs to two, and the pull-down gate's PMOS stack from three devices of 0.3/1 um to two. The NMOS then turned on as fast as the PMOS when the enable released the plates, so on the P side the 31 units going down led the 16 going up, and top_mp fell to -0.40 V at typ on the settle bench's first trial (schematic DAC, 2026-12-22).

The two PMOS devices of the pull-down gate are now 0.15/2 um. The plates going up lead again, and top_mp falls to -0.28 V at typ, -0.22 V at fast_hot and -0.30 V at slow_cold, against -0.23 V and -0.32 V with the 36-transistor driver. The N side now overshoots for a few ns instead, which the settle bench reports in its peak stress.
