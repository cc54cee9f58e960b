settle: full-scale step through the samplers onto the dac, then hold and the first trial
.include spice/frontend.spice
.include spice/dac_array.spice

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 decap $ the macro's own supply decoupling
vref_source vref_in 0 {vref}
rref vref_in vref 10
vrst_source vrst_in 0 {vrst}
rrst vrst_in vrst 10

* inputs step at the start of track from code 0 to the transition into code 1023,
* the largest input at which the converter's last residue is ideally zero
vinp_source inp_in 0 pwl(0 0 50n 0 50.1n {vref*1023/2048 + vref/2})
rinp inp_in vinp 1k
vinn_source inn_in 0 pwl(0 {vref} 50n {vref} 50.1n {vref/2 - vref*1023/2048})
rinn inn_in vinn 1k

* clock edges at 50n + k * 125n: track in cycles 0 to 2, the first trial in cycle 3,
* then every bit at once to the final code 1111111111 on p and 0000000000 on n
vtrack_source track_in 0 pwl(0 0 50n 0 50.1n {vdd} 425n {vdd} 425.1n 0)
vreset_source reset_in 0 pwl(0 {vdd} 425n {vdd} 425.1n 0)
vp9_source p9_in 0 pwl(0 0 425n 0 425.1n {vdd})
vp_source p_in 0 pwl(0 0 550n 0 550.1n {vdd})
vn9_source n9_in 0 pwl(0 {vdd} 425n {vdd} 425.1n 0)
vn_source n_in 0 pwl(0 {vdd} 550n {vdd} 550.1n 0)
vnl_source nl_in 0 pwl(0 0 425n 0 425.1n {vdd} 550n {vdd} 550.1n 0)
xbuffer_track track track_in vdd 0 sg13g2_buf_4
xbuffer_reset rst_top reset_in vdd 0 sg13g2_buf_2
xbuffer_p9 bitp9 p9_in vdd 0 sg13g2_buf_1
xbuffer_p8 bitp8 p_in vdd 0 sg13g2_buf_1
xbuffer_p7 bitp7 p_in vdd 0 sg13g2_buf_1
xbuffer_p6 bitp6 p_in vdd 0 sg13g2_buf_1
xbuffer_p5 bitp5 p_in vdd 0 sg13g2_buf_1
xbuffer_p4 bitp4 p_in vdd 0 sg13g2_buf_1
xbuffer_p3 bitp3 p_in vdd 0 sg13g2_buf_1
xbuffer_p2 bitp2 p_in vdd 0 sg13g2_buf_1
xbuffer_p1 bitp1 p_in vdd 0 sg13g2_buf_1
xbuffer_p0 bitp0 p_in vdd 0 sg13g2_buf_1
xbuffer_n9 bitn9 n9_in vdd 0 sg13g2_buf_1
xbuffer_n8 bitn8 n_in vdd 0 sg13g2_buf_1
xbuffer_n7 bitn7 n_in vdd 0 sg13g2_buf_1
xbuffer_n6 bitn6 n_in vdd 0 sg13g2_buf_1
xbuffer_n5 bitn5 n_in vdd 0 sg13g2_buf_1
xbuffer_n4 bitn4 nl_in vdd 0 sg13g2_buf_1
xbuffer_n3 bitn3 nl_in vdd 0 sg13g2_buf_1
xbuffer_n2 bitn2 nl_in vdd 0 sg13g2_buf_1
xbuffer_n1 bitn1 nl_in vdd 0 sg13g2_buf_1
xbuffer_n0 bitn0 nl_in vdd 0 sg13g2_buf_1
xbuffer_clkb clkb vdd vdd 0 sg13g2_buf_1

* samplers, drivers and dac
xfe vinp vinn top_mp top_lp top_mn top_ln track rst_top
+ bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ vref vrst vrst vdd 0 frontend

* the comparator that the dac drives, held in reset
xcomparator top_mp top_mn clkb outp outn di_p di_n vdd 0 comparator

* estimated wire loads
cw_inp vinp 0 15f $ input pin to sampler, 100 um of metal3 at 0.15 fF/um
cw_inn vinn 0 15f $ input pin to sampler, 100 um of metal3 at 0.15 fF/um

.tran 0.2n 675n
.save v(inn_in) v(inp_in) v(rst_top) v(top_ln) v(top_lp) v(top_mn) v(top_mp) v(track) v(vdd) v(vinn) v(vinp)
+ v(vref) v(vrst) v(xfe.botn10) v(xfe.botn5) v(xfe.botn6) v(xfe.botn7) v(xfe.botn8) v(xfe.botn9) v(xfe.botp10)
+ v(xfe.botp5) v(xfe.botp6) v(xfe.botp7) v(xfe.botp8) v(xfe.botp9) v(xfe.xarray.xrn.gate_m)
+ v(xfe.xarray.xrn.kick) v(xfe.xarray.xrn.low_rail) v(xfe.xarray.xrn.m_up_bar) v(xfe.xarray.xrn.m_up_mid)
+ v(xfe.xarray.xrn.pulse) v(xfe.xarray.xrn.pulse_mid) v(xfe.xarray.xrn.reset_bar) v(xfe.xarray.xrn.reset_gate)
+ v(xfe.xarray.xrn.reset_l) v(xfe.xarray.xrn.reset_late) v(xfe.xarray.xrn.reset_mid) v(xfe.xarray.xrp.gate_m)
+ v(xfe.xarray.xrp.kick) v(xfe.xarray.xrp.low_rail) v(xfe.xarray.xrp.m_up_bar) v(xfe.xarray.xrp.m_up_mid)
+ v(xfe.xarray.xrp.pulse) v(xfe.xarray.xrp.pulse_mid) v(xfe.xarray.xrp.reset_bar) v(xfe.xarray.xrp.reset_gate)
+ v(xfe.xarray.xrp.reset_l) v(xfe.xarray.xrp.reset_late) v(xfe.xarray.xrp.reset_mid) v(xfe.xdn9.down)
+ v(xfe.xdp9.up_bar) v(xfe.xsn.boot_bottom) v(xfe.xsn.boot_gate) v(xfe.xsn.boot_top) v(xfe.xsn.cascode)
+ v(xfe.xsn.hold_4) v(xfe.xsn.hold_last) v(xfe.xsn.hold_late) v(xfe.xsn.pass_gate) v(xfe.xsn.track_1)
+ v(xfe.xsn.track_2) v(xfe.xsn.track_3) v(xfe.xsn.track_5) v(xfe.xsn.track_late) v(xfe.xsn.track_later)
+ v(xfe.xsp.boot_bottom) v(xfe.xsp.boot_gate) v(xfe.xsp.boot_top) v(xfe.xsp.cascode) v(xfe.xsp.hold_4)
+ v(xfe.xsp.hold_last) v(xfe.xsp.hold_late) v(xfe.xsp.pass_gate) v(xfe.xsp.track_1) v(xfe.xsp.track_2)
+ v(xfe.xsp.track_3) v(xfe.xsp.track_5) v(xfe.xsp.track_late) v(xfe.xsp.track_later)

.control
run

* error of the sampled charge. each side's charge on top_m, over the 32 sampled
* units, is the weighted bottom-plate mean less the top plate, with the bridge
* (1/32) and the estimated parasitic of top_m (comparator 50 fF, wire 10 fF, switch
* 3 fF: 2.9%) on the top plate's side. it is fixed once the top_m switch opens, so
* it is read as track_late falls, one stage before hold_late grounds boot_bottom and
* the sampling gates fall and inject charge into the floating plates, and compared
* with the source's final difference. the top plates after the first trial would carry the same charge, but through a gain
* that depends on the top_m parasitic: 1% of it is 5 LSB there, against 0.01 LSB
* here, where both top plates sit at vrst.
let bottom_p = (16*v(xfe.botp9) + 8*v(xfe.botp8) + 4*v(xfe.botp7) + 2*v(xfe.botp6) + v(xfe.botp5) + v(xfe.botp10))/32
let bottom_n = (16*v(xfe.botn9) + 8*v(xfe.botn8) + 4*v(xfe.botn7) + 2*v(xfe.botn6) + v(xfe.botn5) + v(xfe.botn10))/32
let charge_p = bottom_p - 1.06*v(top_mp) + 0.031*v(top_lp)
let charge_n = bottom_n - 1.06*v(top_mn) + 0.031*v(top_ln)
let sampled = charge_p - charge_n - (v(inp_in) - v(inn_in))
meas tran final_v find sampled at=420n
meas tran open_time when v(xfe.xsp.track_late)=0.6 fall=1
meas tran sampled_v find sampled at=open_time
let error_lsb = abs(sampled_v)/1.758e-3

* residue at the final code, ideally zero. it adds what leaks into top_m while it
* is below ground in the first trial. the gain from the plates to the top plates
* comes from the step between the two codes (0.898 V).
let top = v(top_mp) - v(top_mn)
meas tran top_trial find top at=545n
meas tran top_final find top at=670n
let gain = (top_final - top_trial)/0.898
let residue_lsb = abs(top_final/gain)/1.758e-3

* margin from the p sampling gate falling through 0.2 V to the first driver
* turning on
meas tran switches_open when v(xfe.xsp.boot_gate)=0.2 fall=last
meas tran drivers_on when v(xfe.xdp9.up_bar)=0.6 fall=last
let driver_margin_ns = (drivers_on - switches_open)*1e9

print error_lsb residue_lsb driver_margin_ns

* device voltages of both samplers and top-plate resets for the steady-state stress measure
set wr_singlescale
set wr_vecnames
wrdata settle.txt all
rusage time totalcputime accept rejected
.endc
.end
