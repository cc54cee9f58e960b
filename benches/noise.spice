noise bench: comparator input-referred noise over its integration phase, estimated from .noise
.csparam supply={vdd}
.csparam reset_level={vrst}
.option noinit

* supply
vsup sup 0 {vdd}
rsup sup vdd 1
cw_vdd vdd 0 50f $ n-wells and rails of the cells on this supply

* comparator clock: one evaluation in the transient, held low for the noise analysis
vck clkb_in 0 pulse({vdd} 0 10n 0.5n 0.5n 62n 125n)
xbck clkb clkb_in vdd 0 sg13g2_buf_1

* inputs at vrst from noiseless sources, so that only the comparator's own noise is counted. inp
* starts 1 mV high, so that the timing transient resolves quickly instead of near metastability.
vinp inp 0 dc {vrst + 0.001} ac 1
vinn inn 0 dc {vrst}

* di nodes held at their mid-integration voltage for the noise analysis only. the noiseless
* resistors are 1 TOhm in the transient and 1 mOhm in the noise analysis, where each source takes
* the current of its side.
rhp di_p hold_p 1e12 noisy=0
rhn di_n hold_n 1e12 noisy=0
vhp hold_p 0 dc 0
vhn hold_n 0 dc 0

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
xcmp inp inn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
xbop cmp outp vdd 0 sg13g2_buf_1
xbon cmpn outn vdd 0 sg13g2_buf_1

.ic v(outp)=0 v(outn)={vdd}

* method: the input pair integrates its current difference on the di nodes from the falling edge
* of clkb until the regenerative pair turns on, which the transient times as t_int (clkb through
* vdd/2 to the mean of the lat nodes through 0.1 V). integrating over t_int weights the noise density
* with |sin(pi f t_int) / (pi f t_int)|^2, which is 1/(2 t_int) of bandwidth for white noise.
* .noise gives the input-referred density of the di current difference at the operating point
* halfway through the integration (clkb low, di held at half its voltage at t_int), and the
* weighted density is summed from 100 Hz, below which the start-up calibration removes drift.
.control
let half = supply / 2
let t_end = 0
let t_int = 0
let v_hold = 0
let total = 0
let k = 0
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

alter vck dc = 0
alter vinp dc = reset_level
alter vhp dc = v_hold
alter vhn dc = v_hold
alter rhp resistance = 1m
alter rhn resistance = 1m
noise v(sense) vinp dec 40 100 100g
setplot noise1
let f = frequency
let x = pi * f * t_int
let window = (sin(x) / x) ^ 2
let density = inoise_spectrum ^ 2 * window
let points = length(f)
let total = 0
let k = 1
while k < points
  let total = total + 0.5 * (density[k] + density[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let input_noise_uv = 1e6 * sqrt(total)
print input_noise_uv
echo note: input_noise_uv is an estimate from .noise at the integration-phase operating point, because ngspice has no periodic noise analysis and its devices are silent in transient
.endc
