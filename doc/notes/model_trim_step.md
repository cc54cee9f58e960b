# Model: trim step from one side's current

The model found trim codes 2 to 4 below the transistors' (44 against 47 at typ in the convert run), and at fast_hot it read every code one above theirs. The comparator block run took the P side's integration current alone in the step I·ΔC/C. With the input threshold shifted 30 mV the two sides carry different currents, so the step came out 1.22 times too large.

di_p and di_n rise at I/C, so the two sides balance where I_p/C_p = I_n/C_n. The model now takes the mean of both sides' currents over the mean capacitance, which nulls exactly there, and a unit test expects the null at C_p/C_n = 1.6 for 40 and 25 uA. convert's post script prints the difference between the model's tracked code and the transistors' code after the fourth conversion as trim_code_diff, which the row model_trim holds within 1. With the decks and model of commit 7b6b787 (signoff sim convert at each corner, 2026-12-23) the model tracks the transistors' code at all five corners (47 at typ, 46 at slow_hot, 51 at slow_cold, 47 at fast_cold, 44 at fast_hot) and reads 51, 384, 639 and 972 at each, one code above the transistors at slow_hot only.
