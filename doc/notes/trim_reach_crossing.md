# Trim array: reach at slow transistors with best-case capacitors

The trim's input-referred gain is the MIM-to-MOS capacitance ratio on the di nodes times ID/gm of the input pair. The MIM units follow the capacitor corner and ID/gm follows the transistor corner, and no corner of kawa_sar.toml pairs a slow process with best-case capacitors. With 1.2 um units the reach fell to 43.6 mV at ss, 1.08 V, -40 C with bcs capacitors, under the 45 mV of the trim range row.

Every trim unit (both banks and the search unit) is now a 1.28 x 1.28 um cap_cmim (2.7 fF, 14% more area than before). The trim testbench on the samplers, drivers and DAC, with no mismatch, gave 46.0 mV at slow_cold_bcs and 87.0 mV at fast_hot_wcs, where the step 2R/63 is 2.76 mV, under the 2.9 mV that keeps the tracked residual within 2 mV. At ff, 125 C with wcs capacitors the reach is lower at 1.08 V (75.6 mV) than at 1.32 V, so fast_hot_wcs is the strongest crossing. Both crossings are rows of crossings.toml with 8 mismatch samples.
