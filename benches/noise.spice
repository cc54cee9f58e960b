noise bench: comparator input-referred noise over its integration phase on the dac top plates, estimated from .noise
.include spice/frontend.spice
.include spice/dac_array.spice
.csparam supply={vdd}
.csparam reset_level={vrst}
.option noinit

.ic v(outp)=0 v(outn)={vdd}

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1 noisy=0
xdecap vdd 0 decap $ the macro's own supply decoupling
vref_source vref_in 0 {vref}
rref vref_in vref 10 noisy=0

* top plates at vrst +- vd/2 through the reset switches. vd is 1 mV in the timing transient, so
* that it resolves quickly instead of near metastability, and 0 at the noise operating point.
vrstp_source vrstp_in 0 {vrst + 0.0005}
rrstp vrstp_in vrstp 10 noisy=0
vrstn_source vrstn_in 0 {vrst - 0.0005}
rrstn vrstn_in vrstn 10 noisy=0

* inputs at the common mode
vcm_source vcm_in 0 {vcm}
rinp vcm_in vinp 1k noisy=0
rinn vcm_in vinn 1k noisy=0
cw_inp vinp 0 15f $ input pin to sampler, 100 um of metal3
cw_inn vinn 0 15f $ input pin to sampler, 100 um of metal3

* top plates held in reset, track low, every bit low
vlow low_in 0 0
vhigh high_in 0 {vdd}
xbtrack track low_in vdd 0 sg13g2_buf_4
xbrst rst_top high_in vdd 0 sg13g2_buf_2
xbbitp bitp low_in vdd 0 sg13g2_buf_1
xbbitn bitn low_in vdd 0 sg13g2_buf_1

* samplers, drivers and dac
xfe vinp vinn top_mp top_lp top_mn top_ln track rst_top
+ bitp bitp bitp bitp bitp bitp bitp bitp bitp bitp
+ bitn bitn bitn bitn bitn bitn bitn bitn bitn bitn
+ vref vrstp vrstn vdd 0 frontend

* comparator clock: one evaluation in the transient, held low for the noise analysis
vclk clk_in 0 pulse({vdd} 0 10n 0.5n 0.5n 62n 125n)
xbclk clk clk_in vdd 0 sg13g2_buf_1
ven en_in 0 0
xben en_n en_in vdd 0 sg13g2_buf_1
xclkb clkb clk en_n vdd 0 sg13g2_or2_1

* di nodes held at their mid-integration voltage for the noise analysis only. the noiseless
* resistors are 1 TOhm in the transient and 1 mOhm in the noise analysis, where each source takes
* the current of its side.
rhp di_p hold_p 1e12 noisy=0
rhn di_n hold_n 1e12 noisy=0
vhp hold_p 0 dc 0
vhn hold_n 0 dc 0

* the comparator's early-reset hold is bistable at a dc point with clkb low, and the operating point
* found it set at slow_hot and fast_cold. a noiseless 1 kOhm to ground clears it for the noise analysis.
rclear xcmp.stop 0 1e12 noisy=0

* differential di current as a voltage, 1 V per mA
hsp sense_p 0 vhp 1k
hsn sense sense_p vhn -1k

* trim array at code 32 with the search unit, which balances the banks
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vse search_in 0 {vdd}
xbt5 trim5 t5_in vdd 0 sg13g2_buf_1
xbt4 trim4 t4_in vdd 0 sg13g2_buf_1
xbt3 trim3 t3_in vdd 0 sg13g2_buf_1
xbt2 trim2 t2_in vdd 0 sg13g2_buf_1
xbt1 trim1 t1_in vdd 0 sg13g2_buf_1
xbt0 trim0 t0_in vdd 0 sg13g2_buf_1
xbse search search_in vdd 0 sg13g2_buf_1

* comparator with its trim array and the logic's input buffers
xcmp top_mp top_mn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
xbop cmp outp vdd 0 sg13g2_buf_1
xbon cmpn outn vdd 0 sg13g2_buf_1

* method: the input pair integrates its current difference on the di nodes from the falling edge
* of clkb until the regenerative pair turns on, which the transient times as t_int (clkb through
* vdd/2 to the mean of the lat nodes through 0.1 V). integrating over t_int weights the noise density
* with |sin(pi f t_int) / (pi f t_int)|^2, which is 1/(2 t_int) of bandwidth for white noise.
* .noise gives the density of the di current difference at the operating point halfway through
* the integration (clkb low, di held at half its voltage at t_int), and the weighted density is
* summed from 100 Hz, below which the start-up calibration removes drift.
*
* only the comparator's noise is counted. the top plates sit on the reset switches here, whose
* noise is the sampled kT/C of the budget and not the comparator's, and the drivers, samplers,
* buffers and bench resistors are not the comparator either. so the output density sums the
* generators of the comparator's and the trim array's transistors alone, and is referred to the
* input by the ac gain from the top-plate difference, v(top_mp) - v(top_mn), to the sensed
* current. the mim units' 55 mOhm series resistors are left out.
.control
let half = supply / 2
let t_end = 0
let t_int = 0
let v_hold = 0
let total = 0
let k = 0
save v(clkb) v(xcmp.lat_p) v(xcmp.lat_n) v(di_p)
tran 0.05n 40n
meas tran t_fall when v(clkb) = $&half fall=1
let lat_mean = (v(xcmp.lat_p) + v(xcmp.lat_n)) / 2
meas tran t_lat when lat_mean = 0.1 rise=1
let t_end = t_lat
let t_int = t_end - t_fall
meas tran v_end find v(di_p) at=$&t_end
let v_hold = v_end / 2
let integration_ns = t_int * 1e9
print integration_ns v_hold

* noise operating point
alter vclk dc = 0
alter vrstp_source dc = reset_level
alter vrstn_source dc = reset_level
alter vhp dc = v_hold
alter vhn dc = v_hold
alter rhp resistance = 1m
alter rhn resistance = 1m
alter rclear resistance = 1k

* gain from the top-plate difference to the sensed current
alter vrstp_source acmag = 0.5
alter vrstn_source acmag = 0.5
alter vrstn_source acphase = 180
save all
ac dec 40 100 100g
let gain = abs(v(sense) / (v(top_mp) - v(top_mn)))

noise v(sense) vrstp_source dec 40 100 100g 1
setplot noise1
let f = frequency
let output_sq = 0 * f
foreach device xtail.nsg13_lv_pmos xinp.nsg13_lv_pmos xinn.nsg13_lv_pmos xcip.nsg13_lv_pmos xcin.nsg13_lv_pmos xlp.nsg13_lv_pmos xln.nsg13_lv_pmos xinvs.xp0.nsg13_lv_pmos xinvr.xp0.nsg13_lv_pmos xsrp.xp0.nsg13_lv_pmos xsrp.xp1.nsg13_lv_pmos xsrn.xp0.nsg13_lv_pmos xsrn.xp1.nsg13_lv_pmos xreset.xp0.nsg13_lv_pmos xreset.xp1.nsg13_lv_pmos
  let output_sq = output_sq + {onoise_n.xcmp.$device} ^ 2
end
foreach device xnp.nsg13_lv_nmos xnn.nsg13_lv_nmos xrdp.nsg13_lv_nmos xrdn.nsg13_lv_nmos xrlp.nsg13_lv_nmos xrln.nsg13_lv_nmos xinvs.xn0.nsg13_lv_nmos xinvr.xn0.nsg13_lv_nmos xsrp.xn0.nsg13_lv_nmos xsrp.xn1.nsg13_lv_nmos xsrn.xn0.nsg13_lv_nmos xsrn.xn1.nsg13_lv_nmos xreset.xn0.nsg13_lv_nmos xreset.xn1.nsg13_lv_nmos
  let output_sq = output_sq + {onoise_n.xcmp.$device} ^ 2
end
foreach device xsp5.nsg13_lv_nmos xsp4.nsg13_lv_nmos xsp3.nsg13_lv_nmos xsp2.nsg13_lv_nmos xsp1.nsg13_lv_nmos xsp0.nsg13_lv_nmos xsn5.nsg13_lv_nmos xsn4.nsg13_lv_nmos xsn3.nsg13_lv_nmos xsn2.nsg13_lv_nmos xsn1.nsg13_lv_nmos xsn0.nsg13_lv_nmos xss.nsg13_lv_nmos xinv5.xn0.nsg13_lv_nmos xinv4.xn0.nsg13_lv_nmos xinv3.xn0.nsg13_lv_nmos xinv2.xn0.nsg13_lv_nmos xinv1.xn0.nsg13_lv_nmos xinv0.xn0.nsg13_lv_nmos
  let output_sq = output_sq + {onoise_n.xtrim.$device} ^ 2
end
foreach device xinv5.xp0.nsg13_lv_pmos xinv4.xp0.nsg13_lv_pmos xinv3.xp0.nsg13_lv_pmos xinv2.xp0.nsg13_lv_pmos xinv1.xp0.nsg13_lv_pmos xinv0.xp0.nsg13_lv_pmos
  let output_sq = output_sq + {onoise_n.xtrim.$device} ^ 2
end
let x = pi * f * t_int
let window = (sin(x) / x) ^ 2
let density = output_sq / ac1.gain ^ 2 * window
let points = length(f)
let total = 0
let k = 1
while k < points
  let total = total + 0.5 * (density[k] + density[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let input_noise_uv = 1e6 * sqrt(total)
let all_sq = onoise_spectrum ^ 2
let all_total = 0
let k = 1
while k < points
  let all_total = all_total + 0.5 * (all_sq[k] / ac1.gain[k] ^ 2 * window[k] + all_sq[k - 1] / ac1.gain[k - 1] ^ 2 * window[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let with_frontend_uv = 1e6 * sqrt(all_total)
print input_noise_uv with_frontend_uv
echo note: input_noise_uv is an estimate from .noise at the integration-phase operating point, because ngspice has no periodic noise analysis and its devices are silent in transient
rusage time
.endc
