view check: comparator trip points on the whole frontend and on the calibration view side by side
.include spice/frontend.spice
.include spice/dac_array.spice
.include spice/calibration_view.spice
.param period=40n evaluate=15n
.csparam supply={vdd} clock_period={period}
.option noinit

* the output latches start in a set state, since an operating point with both nand inputs high
* settles on its metastable point and the transient then stalls resolving it
.ic v(outp_f)=0 v(outn_f)={vdd} v(outp_v)=0 v(outn_v)={vdd}

* the top resets' gate_m rails are held by capacitors alone, so the operating point starts them at
* ground
.nodeset v(xfe.xarray.xrp.low_rail)=0 v(xfe.xarray.xrn.low_rail)=0
+ v(xview.xarray.xrp.low_rail)=0 v(xview.xarray.xrn.low_rail)=0

* two circuits, each on its own supply, so that neither loads the other
vsup_f sup_f 0 {vdd}
rsup_f sup_f vdd_f 1
xdecap_f vdd_f 0 decap $ the macro's own supply decoupling
cw_vdd_f vdd_f 0 50f $ n-wells and rails of the cells on this supply
vsup_v sup_v 0 {vdd}
rsup_v sup_v vdd_v 1
xdecap_v vdd_v 0 decap
cw_vdd_v vdd_v 0 50f $ n-wells and rails of the cells on this supply

* references, with the trip voltage as vrstp = vrst + vd/2 and vrstn = vrst - vd/2 on each circuit
vref_source vref_in 0 {vref}
rref_f vref_in vref_f 10
rref_v vref_in vref_v 10
vrst_source vrst_in 0 {vrst}
vdp_f rstp_f_in vrst_in dc 0
vdn_f rstn_f_in vrst_in dc 0
rrstp_f rstp_f_in vrstp_f 10
rrstn_f rstn_f_in vrstn_f 10
vdp_v rstp_v_in vrst_in dc 0
vdn_v rstn_v_in vrst_in dc 0
rrstp_v rstp_v_in vrstp_v 10
rrstn_v rstn_v_in vrstn_v 10

* whole frontend: inputs at the common mode, track low, top plates in reset, msb bits on two
* buffers and lsb bits low, as the logic leaves them from the bit-0 edge to the next track
vcm_source cm_in 0 {vcm}
rinp cm_in vinp 1k
rinn cm_in vinn 1k
cw_inp vinp 0 15f $ input pin to sampler, 100 um of metal3
cw_inn vinn 0 15f $ input pin to sampler, 100 um of metal3
vbits_p bits_p_in 0 0
vbits_n bits_n_in 0 0
xbbits_p bits_p bits_p_in vdd_f 0 sg13g2_buf_4
xbbits_n bits_n bits_n_in vdd_f 0 sg13g2_buf_4
xfe vinp vinn top_mp_f top_lp_f top_mn_f top_ln_f 0 vdd_f
+ bits_p bits_p bits_p bits_p bits_p 0 0 0 0 0
+ bits_n bits_n bits_n bits_n bits_n 0 0 0 0 0
+ vref_f vrstp_f vrstn_f vdd_f 0 frontend

* calibration view: the drivers' output gates are low for a bit that is set
vgates_p gates_p_in 0 {vdd}
vgates_n gates_n_in 0 {vdd}
xbgates_p gates_p gates_p_in vdd_v 0 sg13g2_buf_4
xbgates_n gates_n gates_n_in vdd_v 0 sg13g2_buf_4
xview top_mp_v top_lp_v top_mn_v top_ln_v vdd_v gates_p gates_p gates_n gates_n vref_v vrstp_v vrstn_v
+ vdd_v 0 calibration_view

* comparator clock, one decision a period, evaluating while clk is low from 20 ns on
vclk clk_in 0 pulse({vdd} 0 20n 0.5n 0.5n {evaluate} {period})
ven_f en_n_f 0 0 $ the logic's enable, held low through the run
ven_v en_n_v 0 0

* trim code 47 with the search unit on, near the code that the 30 mV shift asks for. as in the
* trim, shift and probe benches, each bit is a source behind 2 kOhm, about the output resistance of a
* sg13g2_buf_1, since the logic holds it through every decision
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 {vdd}
vt2 t2_in 0 {vdd}
vt1 t1_in 0 {vdd}
vt0 t0_in 0 {vdd}
vse search_in 0 {vdd}

* comparator, trim array, clock buffer and trim bits of the whole frontend
xbclk_f clk_f clk_in vdd_f 0 sg13g2_buf_1
xclkb_f clkb_f clk_f en_n_f vdd_f 0 sg13g2_or2_1
rt5_f t5_in trim5_f 2k
rt4_f t4_in trim4_f 2k
rt3_f t3_in trim3_f 2k
rt2_f t2_in trim2_f 2k
rt1_f t1_in trim1_f 2k
rt0_f t0_in trim0_f 2k
rse_f search_in search_f 2k
xcmp_f top_mp_f top_mn_f clkb_f outp_f outn_f di_p_f di_n_f vdd_f 0 comparator
xtrim_f di_p_f di_n_f trim5_f trim4_f trim3_f trim2_f trim1_f trim0_f search_f vdd_f 0 trim_array
xbop_f cmp_f outp_f vdd_f 0 sg13g2_buf_1
xbon_f cmpn_f outn_f vdd_f 0 sg13g2_buf_1

* the same on the calibration view
xbclk_v clk_v clk_in vdd_v 0 sg13g2_buf_1
xclkb_v clkb_v clk_v en_n_v vdd_v 0 sg13g2_or2_1
rt5_v t5_in trim5_v 2k
rt4_v t4_in trim4_v 2k
rt3_v t3_in trim3_v 2k
rt2_v t2_in trim2_v 2k
rt1_v t1_in trim1_v 2k
rt0_v t0_in trim0_v 2k
rse_v search_in search_v 2k
xcmp_v top_mp_v top_mn_v clkb_v outp_v outn_v di_p_v di_n_v vdd_v 0 comparator
xtrim_v di_p_v di_n_v trim5_v trim4_v trim3_v trim2_v trim1_v trim0_v search_v vdd_v 0 trim_array
xbop_v cmp_v outp_v vdd_v 0 sg13g2_buf_1
xbon_v cmpn_v outn_v vdd_v 0 sg13g2_buf_1

.control
set num_threads=1
save v(outp_f) v(outp_v)

* every vector is made here, in the constant plot, so that it outlives the transients
let half = supply / 2
let read_at = 38n - clock_period
let running = 0
let state = 0
let settling = 0
let step = 0
let steps = 11
let decisions = 0
let vd = vector(2)
let low = vector(2)
let high = vector(2)
let moved_low = vector(2)
let moved_high = vector(2)
let outputs = vector(2)
let trips = vector(4)
let side = 0
let search_trip_frontend_mv = 0
let search_trip_view_mv = 0
let probe_trip_frontend_mv = 0
let probe_trip_view_mv = 0
let search_diff_mv = 0
let probe_diff_mv = 0
let view_trip_diff_mv = 0

* |Vt| of the inn device raised by 30 mV in both comparators, so that a common-mode path left out
* of the view would show as a shift of the trip point
let delvto_drawn = @n.xcmp_f.xinn.nsg13_lv_pmos[delvto]
alter @n.xcmp_f.xinn.nsg13_lv_pmos[delvto] = delvto_drawn + 0.03
let delvto_drawn = @n.xcmp_v.xinn.nsg13_lv_pmos[delvto]
alter @n.xcmp_v.xinn.nsg13_lv_pmos[delvto] = delvto_drawn + 0.03

* state 0 holds every bottom plate at ground, as in the trim search. state 1 is the offset probe
* after code 1023, every p msb plate at vref and every other plate at ground, after two cycles for the
* drivers to settle. both circuits are bisected together, over +-10.24 mV in 11 steps and then
* over +-0.16 mV about the first trip point in 5 steps, to 0.01 mV. the trip point at code 47
* lies within 7 mV of zero at the five corners, and the probe state's within 0.05 mV of the first.
let low[0] = -10.24m
let low[1] = -10.24m
let high[0] = 10.24m
let high[1] = 10.24m
while state < 2
  if settling = 0
    let vd[0] = (low[0] + high[0]) / 2
    let vd[1] = (low[1] + high[1]) / 2
  end
  alter vdp_f dc = vd[0] / 2
  alter vdn_f dc = -vd[0] / 2
  alter vdp_v dc = vd[1] / 2
  alter vdn_v dc = -vd[1] / 2

  let read_at = read_at + clock_period
  delete all
  stop when time > $&read_at
  if running = 0
    tran 0.1n 1m 0 0.1n
    let running = 1
  else
    resume
  end
  if time[length(time) - 1] < read_at
    echo error: the transient stopped before decision $&decisions
    quit 1
  end
  let outputs[0] = v(outp_f)[length(v(outp_f)) - 1]
  let outputs[1] = v(outp_v)[length(v(outp_v)) - 1]
  let decisions = decisions + 1

  if settling > 0
    let settling = settling - 1
  else
    let side = 0
    while side < 2
      if outputs[side] > half
        let high[side] = vd[side]
        let moved_high[side] = 1
      else
        let low[side] = vd[side]
        let moved_low[side] = 1
      end
      let side = side + 1
    end
    let step = step + 1
    if step = steps
      let side = 0
      while side < 2
        if moved_low[side] = 0 or moved_high[side] = 0
          echo error: a trip point in state $&state lies outside its bisection window
          quit 1
        end
        let trips[2 * state + side] = (low[side] + high[side]) / 2
        let low[side] = trips[2 * state + side] - 0.16m
        let high[side] = trips[2 * state + side] + 0.16m
        let moved_low[side] = 0
        let moved_high[side] = 0
        let side = side + 1
      end
      let state = state + 1
      let step = 0
      let steps = 5
      let settling = 2
      alter vbits_p dc = supply
      alter vgates_p dc = 0
    end
  end
end

* figures from the constant plot
destroy all
let search_trip_frontend_mv = 1000 * trips[0]
let search_trip_view_mv = 1000 * trips[1]
let probe_trip_frontend_mv = 1000 * trips[2]
let probe_trip_view_mv = 1000 * trips[3]
let search_diff_mv = abs(search_trip_view_mv - search_trip_frontend_mv)
let probe_diff_mv = abs(probe_trip_view_mv - probe_trip_frontend_mv)
let view_trip_diff_mv = search_diff_mv
if probe_diff_mv > search_diff_mv
  let view_trip_diff_mv = probe_diff_mv
end
print search_trip_frontend_mv search_trip_view_mv probe_trip_frontend_mv probe_trip_view_mv
print search_diff_mv probe_diff_mv view_trip_diff_mv decisions
rusage all
.endc
