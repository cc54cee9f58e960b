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

* p side sampler and drivers
xsp vinp botp10 botp9 botp8 botp7 botp6 botp5 top_mp top_lp track rst_top vrst vdd vss sampler
xdp9 bitp9 track botp9 vref vdd vss driver
xdp8 bitp8 track botp8 vref vdd vss driver
xdp7 bitp7 track botp7 vref vdd vss driver
xdp6 bitp6 track botp6 vref vdd vss driver
xdp5 bitp5 track botp5 vref vdd vss driver
xdp4 bitp4 vss botp4 vref vdd vss driver
xdp3 bitp3 vss botp3 vref vdd vss driver
xdp2 bitp2 vss botp2 vref vdd vss driver
xdp1 bitp1 vss botp1 vref vdd vss driver
xdp0 bitp0 vss botp0 vref vdd vss driver
xdps vss track botp10 vref vdd vss driver

* n side sampler and drivers
xsn vinn botn10 botn9 botn8 botn7 botn6 botn5 top_mn top_ln track rst_top vrst vdd vss sampler
xdn9 bitn9 track botn9 vref vdd vss driver
xdn8 bitn8 track botn8 vref vdd vss driver
xdn7 bitn7 track botn7 vref vdd vss driver
xdn6 bitn6 track botn6 vref vdd vss driver
xdn5 bitn5 track botn5 vref vdd vss driver
xdn4 bitn4 vss botn4 vref vdd vss driver
xdn3 bitn3 vss botn3 vref vdd vss driver
xdn2 bitn2 vss botn2 vref vdd vss driver
xdn1 bitn1 vss botn1 vref vdd vss driver
xdn0 bitn0 vss botn0 vref vdd vss driver
xdns vss track botn10 vref vdd vss driver

* dac
xdac top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss cdac

* comparator and trim
xcmp top_mp top_mn clkb outp outn di_p di_n vdd vss comparator
xtrim di_p di_n trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 search vdd vss trim_array

* estimated wire loads
cw_mp top_mp vss 10f $ top_mp to comparator, 60 um of metal2 at 0.15 fF/um
cw_lp top_lp vss 5f $ top_lp bus over the lsb array, part of CpL in the bridge size
cw_bp0 botp0 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp1 botp1 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp2 botp2 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp3 botp3 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp4 botp4 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp5 botp5 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp6 botp6 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp7 botp7 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp8 botp8 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp9 botp9 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp10 botp10 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_mn top_mn vss 10f $ top_mn to comparator, 60 um of metal2 at 0.15 fF/um
cw_ln top_ln vss 5f $ top_ln bus over the lsb array, part of CpL in the bridge size
cw_bn0 botn0 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn1 botn1 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn2 botn2 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn3 botn3 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn4 botn4 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn5 botn5 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn6 botn6 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn7 botn7 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn8 botn8 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn9 botn9 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn10 botn10 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_clkb clkb vss 4f $ or gate to comparator tail, 25 um
cw_dip di_p vss 2f $ comparator to trim array, 10 um
cw_din di_n vss 2f $ comparator to trim array, 10 um
cw_track track vss 20f $ track to both samplers and 12 drivers, 130 um
cw_rst rst_top vss 10f $ rst_top to both samplers, 60 um
.ends kawa_sar_core
