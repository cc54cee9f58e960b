# DAC: bridge sized for the schematic's CpL

The bridge was sized before layout for CpL = 6 fF (5 fF of wiring and 1 fF of reset junction), 6.71 um. The extracted layout has 41.1 fF of wiring on each L node (33.9 fF to vss, 7.1 fF to the substrate), and the cdac_bridge bench read -0.451 LSB at typ (extracted, 2026-12-22), against the 0.14 LSB that 10 fF of CpL uncertainty allows.

The bridge was set to 6.77 um from the extracted figures, which read +0.071 LSB, and then to 6.76 um with the bench's slope of 0.43 LSB per fF of bridge. The bench now reads -0.016 LSB at typ, +0.032 LSB at slow_hot and slow_cold, and -0.075 LSB at fast_cold and fast_hot. The spread follows the MIM corner (cap wcs and bcs move the unit by 10%), while the wiring does not.

The schematic of the DAC still has no wiring, so a schematic run of the same bench reads about +0.5 LSB. Whole-circuit benches simulate the extracted DAC.
