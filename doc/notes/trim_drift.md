# Trim: offset returning when temperature or supply moves

The trim code was found once, at start-up, and kept. Its input-referred step follows ID/gm of the input pair, which changes with temperature and supply, while a threshold offset does not scale that way. With one input threshold raised 30 mV, the shift testbench kept the code found at the corner and measured the trip point again with the temperature, then the supply, moved to the other end of its range. The code found at slow_cold left 12.2 mV after warming to 125 C and 9.2 mV after VDD rose to 1.32 V (no mismatch). Over 8 mismatch samples at each corner the worst was 13.0 mV at slow_cold, and 4.5 to 9.1 mV elsewhere, against the 2 mV limit on the residual offset.

The logic now tracks the trim in cycle 14 of every conversion, when both top plates are at VRST. The comparator makes one probe decision with the search unit on, at the current code (down probe) or one above it (up probe), and a block of seven probes of one kind moves the code by one step when five of them ask for it. A moving block is repeated and a holding one switches to the other probe, so the code settles on the level nearest zero offset with a dead zone of one step. The shift testbench replays this rule on the transistors after each move and then bisects the trip point at the code it holds.

| Corner | Code found | Codes after the temperature and the supply move | Worst residual after tracking |
|---|---|---|---|
| typ | 46 to 49 | 44 to 47 at 125 C, 45 to 48 at 1.32 V | 1.075 mV |
| slow_hot | 45 to 48 | 51 to 54 at -40 C, 43 to 45 at 1.32 V | 1.025 mV |
| slow_cold | 51 to 54 | 45 to 48 at 125 C, 46 to 49 at 1.32 V | 1.125 mV |
| fast_cold | 47 to 49 | 43 to 46 at 125 C, 51 to 54 at 1.08 V | 0.925 mV |
| fast_hot | 43 to 46 | 47 to 50 at -40 C, 45 to 49 at 1.08 V | 1.075 mV |

The figures are from `signoff sim` of the shift testbench with 8 mismatch samples at each corner (2026-12-22), against 13.0 mV before. The fast_cold row is from the rerun with the operating point's start on the gate_m rails (see the note on that run).
