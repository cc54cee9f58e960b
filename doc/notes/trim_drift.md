# Trim: offset returning when temperature or supply moves

The trim code is found once, at start-up, and kept. Its input-referred step follows ID/gm of the input pair, which changes with temperature and supply, while a threshold offset does not scale that way. With one input threshold raised 30 mV, the shift bench keeps the code found at the corner and measures the trip point again with the temperature, then the supply, moved to the other end of its range. The code found at slow_cold leaves 12.2 mV after warming to 125 C and 9.2 mV after VDD rises to 1.32 V (no mismatch). Over 8 mismatch samples at each corner the worst is 13.0 mV at slow_cold, and 4.5 to 9.1 mV elsewhere, against the 2 mV limit on the residual offset.

Not fixed. A remedy is to track the trim during the reset cycles of every conversion, when both top plates are at VRST, and step it by a vote. That changes the calibration and goes through the design review first.
