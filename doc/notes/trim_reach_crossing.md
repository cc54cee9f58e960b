# Trim array: reach at slow transistors with best-case capacitors

The trim's input-referred gain is the MIM-to-MOS capacitance ratio on the di nodes times ID/gm of the input pair. The MIM units follow the capacitor corner and ID/gm follows the transistor corner, and no corner of kawa_sar.toml pairs a slow process with best-case capacitors. With 1.2 um units the reach fell to 43.6 mV at ss, 1.08 V, -40 C with bcs capacitors, under the 45 mV of the trim range row.

The reach grows with the unit area at a little over half its rate, while the step 2R/63 at ff with wcs capacitors must stay under 2.9 mV. Two unit sizes were run on the trim testbench with the samplers, drivers and DAC (2026-12-22):

| Unit | slow_cold_bcs reach | fast_hot_wcs reach and step | Run |
|---|---|---|---|
| 1.26 um | 46.0 mV; 46.0 and 45.8 mV in mismatch samples 1 and 3 | 87.0 mV, 2.76 mV | trim, no mismatch, and two samples at slow_cold_bcs |
| 1.28 um | 46.6 to 47.0 mV | 88.4 to 89.0 mV, 2.83 mV at most | trim in the crossings run, 8 mismatch samples each |

Every trim unit (both banks and the search unit) is now 1.28 x 1.28 um (2.7 fF, 14% more area than 1.2 um), which leaves more than 1.5 mV of reach above the limit at slow_cold_bcs. At ff and 125 C with wcs capacitors the reach was lower at 1.08 V (75.6 mV with 1.26 um units) than at 1.32 V, so fast_hot_wcs holds the coarsest step. Both crossings are rows of crossings.toml.
