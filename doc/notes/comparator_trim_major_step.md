# Trim array: step at the major code transition

Each bit of the trim array first had one switch finger of 0.3 um for each unit, with a single finger for bit 0. The kit's MOS wrapper gives a single finger more drain area per unit than fingers that share their drains, so an open bit-0 unit left about 0.1 fF more in series than an open unit of the other bits. At fast_hot the step from code 31 to 32 came out 2.6 mV against 2.1 mV for its neighbours, while the search unit still shifted the trip point by only 1.05 mV, and one mismatch sample ended with a residual of 1.52 mV.

Every switch now has two 0.15 um fingers for each unit, the search unit's included, so every open unit sees the same junction. The steps from code 28 to 36 at fast_hot are now 2.20 to 2.33 mV with a search shift of 1.09 to 1.11 mV.
