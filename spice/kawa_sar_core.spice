* kawa_sar_core
.subckt kawa_sar_core vdd vss vref vrst vinp vinn clk rst_n ready done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 trim5 trim4 trim3 trim2 trim1 trim0

* logic
xlogic clk_core rst_n cmp track_l rst_top_l en_n_l bitp_l9 bitp_l8 bitp_l7 bitp_l6 bitp_l5 bitp_l4 bitp_l3 bitp_l2 bitp_l1 bitp_l0 bitn_l9 bitn_l8 bitn_l7 bitn_l6 bitn_l5 bitn_l4 bitn_l3 bitn_l2 bitn_l1 bitn_l0 trim5 trim4 trim3 trim2 trim1 trim0 search_l ready done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss sar_logic

* clock and comparator clock
xbclk clk_core clk vdd vss sg13g2_buf_4
xclkb clkb clk_core en_n_l vdd vss sg13g2_or2_1
xbcmp cmp outp vdd vss sg13g2_buf_1
xbcmpn cmpn outn vdd vss sg13g2_buf_1

* control buffers
xbtrack track track_l vdd vss sg13g2_buf_4
xbrst rst_top rst_top_l vdd vss sg13g2_buf_2
xbsearch search search_l vdd vss sg13g2_buf_1
xbtrim5 trim_b5 trim5 vdd vss sg13g2_buf_1
xbtrim4 trim_b4 trim4 vdd vss sg13g2_buf_1
xbtrim3 trim_b3 trim3 vdd vss sg13g2_buf_1
xbtrim2 trim_b2 trim2 vdd vss sg13g2_buf_1
xbtrim1 trim_b1 trim1 vdd vss sg13g2_buf_1
xbtrim0 trim_b0 trim0 vdd vss sg13g2_buf_1
xbbitp9 bitp9 bitp_l9 vdd vss sg13g2_buf_1
xbbitp8 bitp8 bitp_l8 vdd vss sg13g2_buf_1
xbbitp7 bitp7 bitp_l7 vdd vss sg13g2_buf_1
xbbitp6 bitp6 bitp_l6 vdd vss sg13g2_buf_1
xbbitp5 bitp5 bitp_l5 vdd vss sg13g2_buf_1
xbbitp4 bitp4 bitp_l4 vdd vss sg13g2_buf_1
xbbitp3 bitp3 bitp_l3 vdd vss sg13g2_buf_1
xbbitp2 bitp2 bitp_l2 vdd vss sg13g2_buf_1
xbbitp1 bitp1 bitp_l1 vdd vss sg13g2_buf_1
xbbitp0 bitp0 bitp_l0 vdd vss sg13g2_buf_1
xbbitn9 bitn9 bitn_l9 vdd vss sg13g2_buf_1
xbbitn8 bitn8 bitn_l8 vdd vss sg13g2_buf_1
xbbitn7 bitn7 bitn_l7 vdd vss sg13g2_buf_1
xbbitn6 bitn6 bitn_l6 vdd vss sg13g2_buf_1
xbbitn5 bitn5 bitn_l5 vdd vss sg13g2_buf_1
xbbitn4 bitn4 bitn_l4 vdd vss sg13g2_buf_1
xbbitn3 bitn3 bitn_l3 vdd vss sg13g2_buf_1
xbbitn2 bitn2 bitn_l2 vdd vss sg13g2_buf_1
xbbitn1 bitn1 bitn_l1 vdd vss sg13g2_buf_1
xbbitn0 bitn0 bitn_l0 vdd vss sg13g2_buf_1

* samplers, drivers and dac
xfe vinp vinn top_mp top_lp top_mn top_ln track rst_top
+ bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ vref vrst vrst vdd vss frontend

* comparator and trim
xcmp top_mp top_mn clkb outp outn di_p di_n vdd vss comparator
xtrim di_p di_n trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 search vdd vss trim_array

* supply decoupling
xdecap vdd vss decap

* estimated wire loads
cw_clkb clkb vss 4f $ or gate to comparator tail, 25 um
cw_dip di_p vss 2f $ comparator to trim array, 10 um
cw_din di_n vss 2f $ comparator to trim array, 10 um
.ends kawa_sar_core
