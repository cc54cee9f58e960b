# Trim: the end-code window outside the trip point

In the sign-off run in a fresh clone of commit bffb81b (2026-12-22), the trim testbench at slow_cold, mismatch sample 2, printed no figure: "a trip point was not bracketed within the decisions allowed". The two probes at code 63 gave di_p - di_n of 0.213 and 0.340 at -72.6 and -53.5 mV, so the secant's gain had the opposite sign to the gain found at the code of the search. The window for the bisection was placed at -105 mV, although the two probes' own decisions had already put the trip point between -72.6 and -53.5 mV, and seven moves of the 0.8 mV window could not reach it.

Cause. Far from the found code the trim banks hold a large imbalance, and di_p - di_n at the onset of regeneration no longer follows the input linearly at slow_cold, so the prediction can be wrong by tens of millivolts. The decisions themselves stay right.

Fix. Every decision at an end code or at code 32 narrows the bracket that the trip point is known to lie in. When the predicted window falls outside that bracket, the bracket itself is bisected to the window's resolution of 0.2 mV, which takes 7 decisions for the 19 mV of this sample, in place of the 2 of a good prediction. A sample whose prediction holds runs as before.
