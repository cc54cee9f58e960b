stress bench: device voltages through a conversion beyond negative full scale and the start of one beyond positive full scale
.include spice/frontend.spice
.include spice/dac_array.spice
.param period=125n first=50n over=0.1
.csparam supply={vdd}

* the output latch starts in a set state, since an operating point with both nand inputs high
* settles on its metastable point
.ic v(outp)=0 v(outn)={vdd}

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 decap $ the macro's own supply decoupling
vref_source vref_in 0 {vref}
rref vref_in vref 10
vrst_source vrst_in 0 {vrst}
rrst vrst_in vrst 10

* inputs 0.1 V beyond negative full scale for the first conversion (code 0, every n lsb bit
* high), then 0.1 V beyond positive full scale (code 1023), both inside the supply and changed
* in the first conversion's hold
vinp_source inp_in 0 pwl(0 0 {first+8*period} 0 {first+8*period+1n} {vref+over})
rinp inp_in vinp 1k
vinn_source inn_in 0 pwl(0 {vref+over} {first+8*period} {vref+over} {first+8*period+1n} 0)
rinn inn_in vinn 1k
cw_inp vinp 0 15f $ input pin to sampler, 100 um of metal3
cw_inn vinn 0 15f $ input pin to sampler, 100 um of metal3

* the logic's outputs for those two codes, after code 1023, with every decision ideal. each cycle
* starts at a rising clock edge, first + k * period. the second conversion is followed through its
* first five cycles, its first two trials included, because its end repeats the first's on the
* other side. the lines below are printed by python3 -m measure.stress_sequence
vtrack_source track_in 0 pwl(0 0 {first+0*period} 0 {first+0*period+0.1n} {vdd} {first+3*period} {vdd} {first+3*period+0.1n} 0 {first+16*period} 0 {first+16*period+0.1n} {vdd} {first+19*period} {vdd} {first+19*period+0.1n} 0)
vrst_top_source rst_top_in 0 pwl(0 {vdd} {first+3*period} {vdd} {first+3*period+0.1n} 0 {first+14*period} 0 {first+14*period+0.1n} {vdd} {first+19*period} {vdd} {first+19*period+0.1n} 0)
ven_n_source en_n_in 0 pwl(0 {vdd} {first+3*period} {vdd} {first+3*period+0.1n} 0 {first+13*period} 0 {first+13*period+0.1n} {vdd} {first+14*period} {vdd} {first+14*period+0.1n} 0 {first+15*period} 0 {first+15*period+0.1n} {vdd} {first+19*period} {vdd} {first+19*period+0.1n} 0)
vsearch_source search_in 0 pwl(0 0 {first+14*period} 0 {first+14*period+0.1n} {vdd} {first+15*period} {vdd} {first+15*period+0.1n} 0)
vp9_source p9_in 0 pwl(0 {vdd} {first+0*period} {vdd} {first+0*period+0.1n} 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+4*period} {vdd} {first+4*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vp8_source p8_in 0 pwl(0 {vdd} {first+0*period} {vdd} {first+0*period+0.1n} 0 {first+4*period} 0 {first+4*period+0.1n} {vdd} {first+5*period} {vdd} {first+5*period+0.1n} 0 {first+20*period} 0 {first+20*period+0.1n} {vdd})
vp7_source p7_in 0 pwl(0 {vdd} {first+0*period} {vdd} {first+0*period+0.1n} 0 {first+5*period} 0 {first+5*period+0.1n} {vdd} {first+6*period} {vdd} {first+6*period+0.1n} 0)
vp6_source p6_in 0 pwl(0 {vdd} {first+0*period} {vdd} {first+0*period+0.1n} 0 {first+6*period} 0 {first+6*period+0.1n} {vdd} {first+7*period} {vdd} {first+7*period+0.1n} 0)
vp5_source p5_in 0 pwl(0 {vdd} {first+0*period} {vdd} {first+0*period+0.1n} 0 {first+7*period} 0 {first+7*period+0.1n} {vdd} {first+8*period} {vdd} {first+8*period+0.1n} 0)
vp4_source p4_in 0 pwl(0 0 {first+8*period} 0 {first+8*period+0.1n} {vdd} {first+9*period} {vdd} {first+9*period+0.1n} 0)
vp3_source p3_in 0 pwl(0 0 {first+9*period} 0 {first+9*period+0.1n} {vdd} {first+10*period} {vdd} {first+10*period+0.1n} 0)
vp2_source p2_in 0 pwl(0 0 {first+10*period} 0 {first+10*period+0.1n} {vdd} {first+11*period} {vdd} {first+11*period+0.1n} 0)
vp1_source p1_in 0 pwl(0 0 {first+11*period} 0 {first+11*period+0.1n} {vdd} {first+12*period} {vdd} {first+12*period+0.1n} 0)
vp0_source p0_in 0 pwl(0 0 {first+12*period} 0 {first+12*period+0.1n} {vdd} {first+13*period} {vdd} {first+13*period+0.1n} 0)
vn9_source n9_in 0 pwl(0 0 {first+4*period} 0 {first+4*period+0.1n} {vdd} {first+16*period} {vdd} {first+16*period+0.1n} 0)
vn8_source n8_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+4*period} {vdd} {first+4*period+0.1n} 0 {first+5*period} 0 {first+5*period+0.1n} {vdd} {first+16*period} {vdd} {first+16*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd} {first+20*period} {vdd} {first+20*period+0.1n} 0)
vn7_source n7_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+5*period} {vdd} {first+5*period+0.1n} 0 {first+6*period} 0 {first+6*period+0.1n} {vdd} {first+16*period} {vdd} {first+16*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn6_source n6_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+6*period} {vdd} {first+6*period+0.1n} 0 {first+7*period} 0 {first+7*period+0.1n} {vdd} {first+16*period} {vdd} {first+16*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn5_source n5_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+7*period} {vdd} {first+7*period+0.1n} 0 {first+8*period} 0 {first+8*period+0.1n} {vdd} {first+16*period} {vdd} {first+16*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn4_source n4_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+8*period} {vdd} {first+8*period+0.1n} 0 {first+9*period} 0 {first+9*period+0.1n} {vdd} {first+13*period} {vdd} {first+13*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn3_source n3_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+9*period} {vdd} {first+9*period+0.1n} 0 {first+10*period} 0 {first+10*period+0.1n} {vdd} {first+13*period} {vdd} {first+13*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn2_source n2_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+10*period} {vdd} {first+10*period+0.1n} 0 {first+11*period} 0 {first+11*period+0.1n} {vdd} {first+13*period} {vdd} {first+13*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn1_source n1_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+11*period} {vdd} {first+11*period+0.1n} 0 {first+12*period} 0 {first+12*period+0.1n} {vdd} {first+13*period} {vdd} {first+13*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})
vn0_source n0_in 0 pwl(0 0 {first+3*period} 0 {first+3*period+0.1n} {vdd} {first+12*period} {vdd} {first+12*period+0.1n} 0 {first+19*period} 0 {first+19*period+0.1n} {vdd})

* the logic's output buffers, as in the core
vclk_source clk_in 0 pulse(0 {vdd} {first} 0.1n 0.1n {period/2-0.1n} {period})
xbclk clk clk_in vdd 0 sg13g2_buf_4
xbtrack track track_in vdd 0 sg13g2_buf_4
xbrst rst_top rst_top_in vdd 0 sg13g2_buf_2
xben en_n en_n_in vdd 0 sg13g2_buf_1
xbsearch search search_in vdd 0 sg13g2_buf_1
xclkb clkb clk en_n vdd 0 sg13g2_or2_1
xbbitp9 bitp9 p9_in vdd 0 sg13g2_buf_1
xbbitp8 bitp8 p8_in vdd 0 sg13g2_buf_1
xbbitp7 bitp7 p7_in vdd 0 sg13g2_buf_1
xbbitp6 bitp6 p6_in vdd 0 sg13g2_buf_1
xbbitp5 bitp5 p5_in vdd 0 sg13g2_buf_1
xbbitp4 bitp4 p4_in vdd 0 sg13g2_buf_1
xbbitp3 bitp3 p3_in vdd 0 sg13g2_buf_1
xbbitp2 bitp2 p2_in vdd 0 sg13g2_buf_1
xbbitp1 bitp1 p1_in vdd 0 sg13g2_buf_1
xbbitp0 bitp0 p0_in vdd 0 sg13g2_buf_1
xbbitn9 bitn9 n9_in vdd 0 sg13g2_buf_1
xbbitn8 bitn8 n8_in vdd 0 sg13g2_buf_1
xbbitn7 bitn7 n7_in vdd 0 sg13g2_buf_1
xbbitn6 bitn6 n6_in vdd 0 sg13g2_buf_1
xbbitn5 bitn5 n5_in vdd 0 sg13g2_buf_1
xbbitn4 bitn4 n4_in vdd 0 sg13g2_buf_1
xbbitn3 bitn3 n3_in vdd 0 sg13g2_buf_1
xbbitn2 bitn2 n2_in vdd 0 sg13g2_buf_1
xbbitn1 bitn1 n1_in vdd 0 sg13g2_buf_1
xbbitn0 bitn0 n0_in vdd 0 sg13g2_buf_1

* trim at code 32
vtrim_high trim_high_in 0 {vdd}
xbtrim5 trim5 trim_high_in vdd 0 sg13g2_buf_1
xbtrim4 trim4 0 vdd 0 sg13g2_buf_1
xbtrim3 trim3 0 vdd 0 sg13g2_buf_1
xbtrim2 trim2 0 vdd 0 sg13g2_buf_1
xbtrim1 trim1 0 vdd 0 sg13g2_buf_1
xbtrim0 trim0 0 vdd 0 sg13g2_buf_1

* samplers, drivers and dac
xfe vinp vinn top_mp top_lp top_mn top_ln track rst_top
+ bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ vref vrst vrst vdd 0 frontend

* comparator, trim and the logic's input buffers
xcmp top_mp top_mn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
xbcmp cmp outp vdd 0 sg13g2_buf_1
xbcmpn cmpn outn vdd 0 sg13g2_buf_1

* estimated wire loads, as in the core
cw_clkb clkb 0 4f $ or gate to comparator tail, 25 um
cw_dip di_p 0 2f $ comparator to trim array, 10 um
cw_din di_n 0 2f $ comparator to trim array, 10 um

* reltol 1e-5 carries the latch through the decisions at slow_cold, where 1e-4 stalls the timestep
.option reltol=1e-5

.tran 0.5n {first+21*period} 0 10n

* the nets that the measure reads, printed by python3 -m measure.stress --deck benches/stress.spice --save
.save v(bitn0) v(bitn1) v(bitn2) v(bitn3) v(bitn4) v(bitn5) v(bitn6) v(bitn7) v(bitn8) v(bitn9)
+ v(bitp0) v(bitp1) v(bitp2) v(bitp3) v(bitp4) v(bitp5) v(bitp6) v(bitp7) v(bitp8) v(bitp9) v(clkb)
+ v(di_n) v(di_p) v(outn) v(outp) v(rst_top) v(search) v(top_ln) v(top_lp) v(top_mn) v(top_mp)
+ v(track) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(vdd) v(vinn) v(vinp) v(vref)
+ v(vrst) v(xcmp.clkb_n) v(xcmp.lat_n) v(xcmp.lat_p) v(xcmp.reset) v(xcmp.reset_n) v(xcmp.set_n)
+ v(xcmp.stop) v(xcmp.stop_n) v(xcmp.tail) v(xcmp.xreset.net1) v(xcmp.xsrn.net1) v(xcmp.xsrp.net1)
+ v(xcmp.xstop.net2) v(xcmp.xstop.net3) v(xcmp.xstopn.net1) v(xfe.botn0) v(xfe.botn1) v(xfe.botn10)
+ v(xfe.botn2) v(xfe.botn3) v(xfe.botn4) v(xfe.botn5) v(xfe.botn6) v(xfe.botn7) v(xfe.botn8)
+ v(xfe.botn9) v(xfe.botp0) v(xfe.botp1) v(xfe.botp10) v(xfe.botp2) v(xfe.botp3) v(xfe.botp4)
+ v(xfe.botp5) v(xfe.botp6) v(xfe.botp7) v(xfe.botp8) v(xfe.botp9) v(xfe.disable_n) v(xfe.disable_p)
+ v(xfe.enable_n) v(xfe.enable_p) v(xfe.xarray.xrn.gate_m) v(xfe.xarray.xrn.kick)
+ v(xfe.xarray.xrn.low_rail) v(xfe.xarray.xrn.m_up_bar) v(xfe.xarray.xrn.m_up_mid)
+ v(xfe.xarray.xrn.pulse) v(xfe.xarray.xrn.pulse_mid) v(xfe.xarray.xrn.reset_bar)
+ v(xfe.xarray.xrn.reset_gate) v(xfe.xarray.xrn.reset_l) v(xfe.xarray.xrn.reset_late)
+ v(xfe.xarray.xrn.reset_mid) v(xfe.xarray.xrp.gate_m) v(xfe.xarray.xrp.kick)
+ v(xfe.xarray.xrp.low_rail) v(xfe.xarray.xrp.m_up_bar) v(xfe.xarray.xrp.m_up_mid)
+ v(xfe.xarray.xrp.pulse) v(xfe.xarray.xrp.pulse_mid) v(xfe.xarray.xrp.reset_bar)
+ v(xfe.xarray.xrp.reset_gate) v(xfe.xarray.xrp.reset_l) v(xfe.xarray.xrp.reset_late)
+ v(xfe.xarray.xrp.reset_mid) v(xfe.xdn0.down) v(xfe.xdn0.down_1) v(xfe.xdn0.up_1)
+ v(xfe.xdn0.up_bar) v(xfe.xdn1.down) v(xfe.xdn1.down_1) v(xfe.xdn1.up_1) v(xfe.xdn1.up_bar)
+ v(xfe.xdn2.down) v(xfe.xdn2.down_1) v(xfe.xdn2.up_1) v(xfe.xdn2.up_bar) v(xfe.xdn3.down)
+ v(xfe.xdn3.down_1) v(xfe.xdn3.up_1) v(xfe.xdn3.up_bar) v(xfe.xdn4.down) v(xfe.xdn4.down_1)
+ v(xfe.xdn4.up_1) v(xfe.xdn4.up_bar) v(xfe.xdn5.down) v(xfe.xdn5.down_1) v(xfe.xdn5.up_1)
+ v(xfe.xdn5.up_bar) v(xfe.xdn6.down) v(xfe.xdn6.down_1) v(xfe.xdn6.up_1) v(xfe.xdn6.up_bar)
+ v(xfe.xdn7.down) v(xfe.xdn7.down_1) v(xfe.xdn7.up_1) v(xfe.xdn7.up_bar) v(xfe.xdn8.down)
+ v(xfe.xdn8.down_1) v(xfe.xdn8.up_1) v(xfe.xdn8.up_bar) v(xfe.xdn9.down) v(xfe.xdn9.down_1)
+ v(xfe.xdn9.up_1) v(xfe.xdn9.up_bar) v(xfe.xdns.down) v(xfe.xdns.down_1) v(xfe.xdns.up_1)
+ v(xfe.xdns.up_bar) v(xfe.xdp0.down) v(xfe.xdp0.down_1) v(xfe.xdp0.up_1) v(xfe.xdp0.up_bar)
+ v(xfe.xdp1.down) v(xfe.xdp1.down_1) v(xfe.xdp1.up_1) v(xfe.xdp1.up_bar) v(xfe.xdp2.down)
+ v(xfe.xdp2.down_1) v(xfe.xdp2.up_1) v(xfe.xdp2.up_bar) v(xfe.xdp3.down) v(xfe.xdp3.down_1)
+ v(xfe.xdp3.up_1) v(xfe.xdp3.up_bar) v(xfe.xdp4.down) v(xfe.xdp4.down_1) v(xfe.xdp4.up_1)
+ v(xfe.xdp4.up_bar) v(xfe.xdp5.down) v(xfe.xdp5.down_1) v(xfe.xdp5.up_1) v(xfe.xdp5.up_bar)
+ v(xfe.xdp6.down) v(xfe.xdp6.down_1) v(xfe.xdp6.up_1) v(xfe.xdp6.up_bar) v(xfe.xdp7.down)
+ v(xfe.xdp7.down_1) v(xfe.xdp7.up_1) v(xfe.xdp7.up_bar) v(xfe.xdp8.down) v(xfe.xdp8.down_1)
+ v(xfe.xdp8.up_1) v(xfe.xdp8.up_bar) v(xfe.xdp9.down) v(xfe.xdp9.down_1) v(xfe.xdp9.up_1)
+ v(xfe.xdp9.up_bar) v(xfe.xdps.down) v(xfe.xdps.down_1) v(xfe.xdps.up_1) v(xfe.xdps.up_bar)
+ v(xfe.xen.held) v(xfe.xen.held_mid) v(xfe.xen.track_1) v(xfe.xen.track_1p) v(xfe.xen.track_2n)
+ v(xfe.xen.track_late) v(xfe.xep.held) v(xfe.xep.held_mid) v(xfe.xep.track_1) v(xfe.xep.track_1p)
+ v(xfe.xep.track_2n) v(xfe.xep.track_late) v(xfe.xsn.boot_bottom) v(xfe.xsn.boot_gate)
+ v(xfe.xsn.boot_top) v(xfe.xsn.cascode) v(xfe.xsn.hold_4) v(xfe.xsn.hold_last) v(xfe.xsn.hold_late)
+ v(xfe.xsn.pass_gate) v(xfe.xsn.track_1) v(xfe.xsn.track_2) v(xfe.xsn.track_3) v(xfe.xsn.track_5)
+ v(xfe.xsn.track_late) v(xfe.xsn.track_later) v(xfe.xsp.boot_bottom) v(xfe.xsp.boot_gate)
+ v(xfe.xsp.boot_top) v(xfe.xsp.cascode) v(xfe.xsp.hold_4) v(xfe.xsp.hold_last) v(xfe.xsp.hold_late)
+ v(xfe.xsp.pass_gate) v(xfe.xsp.track_1) v(xfe.xsp.track_2) v(xfe.xsp.track_3) v(xfe.xsp.track_5)
+ v(xfe.xsp.track_late) v(xfe.xsp.track_later) v(xtrim.bn0) v(xtrim.bn1) v(xtrim.bn2) v(xtrim.bn3)
+ v(xtrim.bn4) v(xtrim.bn5) v(xtrim.bp0) v(xtrim.bp1) v(xtrim.bp2) v(xtrim.bp3) v(xtrim.bp4)
+ v(xtrim.bp5) v(xtrim.bs) v(xtrim.trimb0) v(xtrim.trimb1) v(xtrim.trimb2) v(xtrim.trimb3)
+ v(xtrim.trimb4) v(xtrim.trimb5)

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
rusage time totalcputime accept rejected
.endc
.end
