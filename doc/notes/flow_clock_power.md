# Flow: clock tree power

The first routed logic took 72.7 uW at typical over the steady conversions. The clock tree held 31 uW of it, because the tree builder chose sg13g2_buf_8 and sg13g2_buf_16 for its 27 buffers. With CTS_BUF_LIST limited to sg13g2_buf_4 the tree took 14.6 uW, with sg13g2_buf_2 10.7 uW, and with sg13g2_buf_1 8.7 uW, for a total of 49.8 uW. Setup slack fell from 8.95 to 8.59 ns, and hold slack moved from 0.12 to 0.13 ns.

Every figure above was taken with the kit's Liberty, which charges each flop's clock edge twice (see the note on the default internal power). The registers' share, given then as 36 uW, was about twice their power. The third design review put the 74 ungated registers' logic at 31.0 uW with the unconditional tables removed, a figure not rerun here.

After clock gating, 44 registers still take every edge and 20 sit behind two sg13g2_lgcp_1 cells. With the corrected Liberty copy the logic then read 22.0 uW on the first floorplan (35% utilisation, a buffer every 50 um, 23 clock buffers), 21.8 uW at 55% utilisation and a placement density of 0.70, and 21.2 uW with a buffer every 100 um on that denser die (19 clock buffers, no fanout over 8). 70% utilisation at a density of 0.80 gave 21.2 uW again, with more combinational power against less in the tree. The first two and the last were scratch flow runs of the RTL of commit 7b6b787 on 2026-12-23, and the third is that commit as built. In the built logic the registers take 11.5 uW, the clock tree 5.2 uW and the combinational logic 4.4 uW. At the corrected Liberty's 31 fJ a cycle each ungated register costs 0.25 uW, so the logic stays above the 15 uW budget as long as TRIM, search, track, rst_top, the bits and the reset synchroniser keep their own edges.
