# Logic bench decisions taken from the previous sample

The first run of the logic bench failed 71 checks on the clean RTL, with codes such as 512 for 51 and 511 for 639 and half of the sweep wrong. The monitor made its comparator decision at the falling edge of cycle 3 before it took the new sample, so bit 9 of every conversion was decided on the previous input's charge. The monitor now samples first and decides after. Every bit decided from the same stale charge still agreed with the bench's own successive-approximation reference, so only the comparisons against the model's conversion showed the fault.

The same run failed one reset check in each test. The bench asserted RST_N in the same time step as a falling edge, and the monitor, resumed by that edge, read the outputs before the reset had reached them. Every assertion is now placed at least 1 ns away from either clock edge.
