# Flow: clock tree power

The first routed logic took 72.7 uW at typical over the steady conversions, against 60 uW for the converter with its analog blocks (8.1 uW). The clock tree held 31 uW of it: the H-tree needs 16 leaf buffers for 74 registers at a fanout of 8, and the tree builder chose sg13g2_buf_8 and sg13g2_buf_16 for its 27 buffers. With CTS_BUF_LIST limited to sg13g2_buf_4 the tree took 14.6 uW, with sg13g2_buf_2 10.7 uW, and with sg13g2_buf_1 8.7 uW, for a total of 49.8 uW. Setup slack fell from 8.95 to 8.59 ns, and hold slack moved from 0.12 to 0.13 ns. The registers' own clock power (36 uW) is the rest, and only fewer clocked registers would cut it.
