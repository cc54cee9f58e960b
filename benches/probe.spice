probe bench: trip point of the offset probe after code 0, then after code 1023, the lsb plates at ground
.include spice/dac_array.spice
.include spice/calibration_view.spice
.param period=40n evaluate=15n
.csparam supply={vdd} clock_period={period}

* reltol 1e-5: at 1e-4 the latch's regeneration stalls the timestep at some decisions
.option noinit reltol=1e-5

* the output latch starts in a set state, since an operating point with both nand inputs high
* settles on its metastable point and the transient then stalls resolving it
.ic v(outp)=0 v(outn)={vdd}

* supply
vsup sup 0 {vdd}
rsup sup vdd 1
xdecap vdd 0 decap $ the macro's own supply decoupling
cw_vdd vdd 0 50f $ n-wells and rails of the cells on this supply

* references
vref_source vref_in 0 {vref}
rref vref_in vref 10
vrst_source vrst_in 0 {vrst}
vdp rstp_in vrst_in dc 0
vdn rstn_in vrst_in dc 0
rrstp rstp_in vrstp 10
rrstn rstn_in vrstn 10

* last code on the msb plates, as the drivers' output gates: low for a bit that is set. the view
* holds the lsb plates at ground, as the logic does from the bit-0 edge on
vgates_p gates_p_in 0 {vdd}
vgates_n gates_n_in 0 0
xbgates_p gates_p gates_p_in vdd 0 sg13g2_buf_4
xbgates_n gates_n gates_n_in vdd 0 sg13g2_buf_4

* calibration view: top plates reset to vrstp and vrstn
xview top_mp top_lp top_mn top_ln vdd gates_p gates_p gates_n gates_n vref vrstp vrstn vdd 0 calibration_view

* comparator clock, one decision a period, evaluating while clk is low from 20 ns on
vclk clk_in 0 pulse({vdd} 0 20n 0.5n 0.5n {evaluate} {period})
xbclk clk clk_in vdd 0 sg13g2_buf_1
ven en_in 0 0
xben en_n en_in vdd 0 sg13g2_buf_1
xclkb clkb clk en_n vdd 0 sg13g2_or2_1

* trim at code 32 with the search unit on, as a down probe at 32
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vse search_in 0 {vdd}
* the logic holds these bits through every decision, so each is a source behind 2 kOhm, about the
* output resistance of a sg13g2_buf_1, as in the trim bench
rt5 t5_in trim5 2k
rt4 t4_in trim4 2k
rt3 t3_in trim3 2k
rt2 t2_in trim2 2k
rt1 t1_in trim1 2k
rt0 t0_in trim0 2k
rse search_in search 2k

* comparator, trim and the logic's input buffers
xcmp top_mp top_mn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
xbop cmp outp vdd 0 sg13g2_buf_1
xbon cmpn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(outp)

* every vector is made here, in the constant plot, so that it outlives the transients
let half = supply / 2
let read_at = 0
let decision = 0
let decisions = 0
let pattern = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let steps = 0
let moved_low = 0
let moved_high = 0
let trips = vector(2)
let trip_code0_mv = 0
let trip_code1023_mv = 0
let probe_code_shift_mv = 0

* one transient a pattern, each from its own operating point. a decision runs the transient to
* 2.5 ns after clk rises, when the output latch holds it, and the next input is set there.
while pattern < 2
  if pattern = 0
    let low = -0.025
    let high = 0.025
    let steps = 10
  else
    destroy all
    alter vgates_p dc = 0
    alter vgates_n dc = supply
    let low = trips[0] - 0.0032
    let high = trips[0] + 0.0032
    let steps = 7
  end
  let read_at = 38n - clock_period
  let moved_low = 0
  let moved_high = 0
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alter vdp dc = middle / 2
    alter vdn dc = -middle / 2
    let read_at = read_at + clock_period
    delete all
    stop when time > $&read_at
    if step = 0
      tran 4n 1m
    else
      resume
    end
    if time[length(time) - 1] < read_at
      echo error: the transient stopped before decision $&step of pattern $&pattern
      quit 1
    end
    let decision = v(outp)[length(v(outp)) - 1]
    let decisions = decisions + 1
    if decision > half
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    let step = step + 1
  end
  if moved_low = 0
    echo error: trip point below the bisection window
    quit 1
  end
  if moved_high = 0
    echo error: trip point above the bisection window
    quit 1
  end
  let trips[pattern] = (low + high) / 2
  let pattern = pattern + 1
end

* figures from the constant plot
destroy all
let trip_code0_mv = 1000 * trips[0]
let trip_code1023_mv = 1000 * trips[1]
let probe_code_shift_mv = abs(trip_code1023_mv - trip_code0_mv)
print trip_code0_mv trip_code1023_mv probe_code_shift_mv decisions
rusage all
.endc
