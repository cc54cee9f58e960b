# Flow: clock root over the fanout limit

With CTS_BUF_DISTANCE at 100 um, the clock tree builder placed the root buffer (sg13g2_buf_8) and 16 leaf buffers, and the root drove all 16 leaves directly. The final report of the flow listed the root's output at a fanout of 16 against the Liberty limit of 8. The die of the logic is about 150 um across, so at that distance no level between the root and the leaves earned a buffer. At 50 um the tree has buffered levels of 2 and 8 between them, and no pin is over the limit.

With the clock-gated logic (44 ungated registers and two clock gates) on the denser 147 um die, 100 um is used again. The tree then has 19 sg13g2_buf_1 and the final report lists no pin over the limit (flow run of commit 7b6b787, 2026-12-23).
