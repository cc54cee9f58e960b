shift bench: trim search with one input device's threshold raised 30 mV, then tracking after the temperature and the supply move
.include spice/dac_array.spice
.include spice/calibration_view.spice
.param period=40n evaluate=15n
.csparam supply={vdd} clock_period={period}

* reltol 1e-4 (the kit's default) with a 0.08 ns step limit, as in the trim bench. without a limit
* a step could leap into the latch's regeneration and stall there ('timestep too small'), in 3 of 8
* samples at slow_hot. on the calibration view a 0.1 ns limit still stalled 1 of 8 samples at
* fast_cold, where the latch regenerates fastest.
.option noinit

* the output latch starts in a set state, since an operating point with both nand inputs high
* settles on its metastable point and the transient then stalls resolving it
.ic v(outp)=0 v(outn)={vdd}

* the top resets' gate_m rails are held by capacitors alone, so the operating point starts them at
* ground; without a start it found no solution in one mismatch sample at fast_cold
.nodeset v(xview.xarray.xrp.low_rail)=0 v(xview.xarray.xrn.low_rail)=0
+ v(xview.xarray.xrp.gate_m)=0 v(xview.xarray.xrn.gate_m)=0

* supply
vsup sup 0 {vdd}
rsup sup vdd 1
xdecap vdd 0 decap $ the macro's own supply decoupling
cw_vdd vdd 0 50f $ n-wells and rails of the cells on this supply
btemp temperature 0 v=temper

* references
vref_source vref_in 0 {vref}
rref vref_in vref 10
vrst_source vrst_in 0 {vrst}
vdp rstp_in vrst_in dc 0
vdn rstn_in vrst_in dc 0
rrstp rstp_in vrstp 10
rrstn rstn_in vrstn 10

* calibration view: top plates reset to vrstp and vrstn, every bottom plate grounded by its driver
xview top_mp top_lp top_mn top_ln vdd vdd vdd vdd vdd vref vrstp vrstn vdd 0 calibration_view

* comparator clock, one decision a period, evaluating while clk is low from 20 ns on
vclk clk_in 0 pulse({vdd} 0 20n 0.5n 0.5n {evaluate} {period})
xbclk clk clk_in vdd 0 sg13g2_buf_1
ven en_n 0 0 $ the logic's enable, held low through the run
xclkb clkb clk en_n vdd 0 sg13g2_or2_1

* trim code and search unit. the logic changes these bits only while the comparator resets and
* holds them through every decision, so each is a source behind 2 kOhm, about the output resistance
* of a sg13g2_buf_1; a buffer's four transistors would be evaluated at every time point, which a
* source is not
vt5 t5_in 0 0
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vse search_in 0 0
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
save v(outp) v(temperature)

* every vector is made here, in the constant plot, so that it outlives the transients
let half = supply / 2
let level = supply
let first_read = 38n
let read_at = 0
let running = 0
let decision = 0
let decisions = 0
let outp_high = 0
let stage = 0
let stage_done = 0
let finished = 0
let trial = 0
let search_on = 1
let vd = 0
let rest = 0
let step = 0
let bit = 5
let code = 0
let found = 0
let up = 0
let held_up = 0
let held_down = 0
let blocks = 0
let max_blocks = 20
let low = 0
let high = 0
let moved_low = 0
let moved_high = 0
let steps_left = 0
let shifts = 0
let max_shifts = 6
let trip = 0
let slot = 0
let window = 1.6m
let bisection_steps = 5
let corner_temp = 0
let drift_temp = 0
let drift_supply = 0
let tracked_codes = vector(2)
let tracked_blocks = vector(2)
let drift_trips = vector(2)
let trim_code = 0
let residual_mv = 0
let drift_temp_mv = 0
let drift_supply_mv = 0
let residual_drift_mv = 0
let tracked_temp_code = 0
let tracked_supply_code = 0
let tracked_temp_blocks = 0
let tracked_supply_blocks = 0

* raise |Vt| of the inn device by 30 mV on top of its mismatch draw. it weakens the di_n side,
* so the untrimmed trip point moves about 30 mV positive and the search needs a code above 32.
let delvto_drawn = @n.xcmp.xinn.nsg13_lv_pmos[delvto]
alter @n.xcmp.xinn.nsg13_lv_pmos[delvto] = delvto_drawn + 0.03

* the stages, one decision at a time:
*   0  start-up search at the corner: per bit a trial, and outp = 1 clears it
*   1  trip point at the code found, by bisection without the search unit (residual_mv)
*   2  the supply moves to the other end of its range; tracking from the code found
*   3  trip point at the tracked code (drift_supply_mv)
*   4  the supply is back and the temperature moves to the other end of its range, in a new
*      transient; tracking from the code found
*   5  trip point at the tracked code (drift_temp_mv)
* tracking: a block of seven probes with the search unit on, at the code (down) or one above (up),
* moves the code when five of them ask for it. a moving block is repeated and a holding one
* switches to the other probe, until the code holds both ways. no up probe at code 63, and no
* down move at 0.
* the transient has no noise, so the seven decisions of a search bit or of a probe block at one
* code all come out alike: one is simulated and counted seven times. with every decision
* simulated, every block of the first two samples at typ was unanimous.
* a decision runs the transient to 2.5 ns after clk rises, when the output latch holds it, and the
* inputs of the next one are set there, 22 ns before clk falls again.
while finished = 0

  * inputs of this decision
  if stage = 0
    let trial = code + 2 ^ bit
  end
  if stage = 2 or stage = 4
    let trial = code + up
  end
  if stage = 1 or stage = 3 or stage = 5
    let trial = code
    let vd = (low + high) / 2
  else
    let vd = 0
  end
  let rest = trial
  let step = 0
  while step < 6
    alter vt$&step dc = level * (rest % 2)
    let rest = floor(rest / 2)
    let step = step + 1
  end
  alter vse dc = level * search_on
  alter vdp dc = vd / 2
  alter vdn dc = -vd / 2

  * the decision, in the open transient or in a new one from an operating point
  delete all
  if running = 1
    let read_at = read_at + clock_period
    stop when time > $&read_at
    resume
  else
    destroy all
    let read_at = first_read
    stop when time > $&read_at
    tran 0.08n 1m 0 0.08n
    let running = 1
  end

  if time[length(time) - 1] < read_at
    echo error: the transient stopped before decision $&decisions
    quit 1
  end
  let decision = v(outp)[length(v(outp)) - 1]
  let decisions = decisions + 1
  let outp_high = 0
  if decision > half
    let outp_high = 1
  end
  if decisions = 1
    let corner_temp = v(temperature)[0]
  end

  * search
  if stage = 0
    if outp_high = 0
      let code = trial
    end
    let bit = bit - 1
    if bit < 0
      let found = code
      let stage_done = 1
    end
  end

  * tracking: a down probe asks to move down on outp = 1, an up probe asks to move up on outp = 0
  if stage = 2 or stage = 4
    let blocks = blocks + 1
    if outp_high <> up and (up = 1 or code > 0)
      let code = code + 2 * up - 1
      let held_up = 0
      let held_down = 0
    else
      if up = 1
        let held_up = 1
      else
        let held_down = 1
      end
      let up = 1 - up
    end
    if up = 1 and code = 63
      let held_up = 1
      let up = 0
    end
    if held_up = 1 and held_down = 1
      let slot = stage / 2 - 1
      let tracked_codes[slot] = code
      let tracked_blocks[slot] = blocks
      let stage_done = 1
    else
      if blocks >= max_blocks
        echo error: the tracked code still moves after $&max_blocks blocks
        quit 1
      end
    end
  end

  * bisection over a window of +-1.6 mV in 5 steps (0.1 mV); the window moves on by its width when
  * every decision went one way
  if stage = 1 or stage = 3 or stage = 5
    if outp_high = 1
      let high = vd
      let moved_high = 1
    else
      let low = vd
      let moved_low = 1
    end
    let steps_left = steps_left - 1
    if steps_left = 0
      if moved_low = 1 and moved_high = 1
        let trip = (low + high) / 2
        if stage = 1
          let residual_mv = 1000 * abs(trip)
        else
          let slot = (stage - 3) / 2
          let drift_trips[slot] = trip
        end
        let stage_done = 1
      else
        let shifts = shifts + 1
        if shifts > max_shifts
          echo error: the trip point is more than $&max_shifts windows from zero
          quit 1
        end
        if moved_high = 0
          let high = low + 2 * window
          let moved_low = 1
        else
          let low = high - 2 * window
          let moved_high = 1
        end
        let steps_left = bisection_steps
      end
    end
  end

  * the next stage
  if stage_done = 1
    let stage_done = 0
    let stage = stage + 1
    if stage = 1
      let drift_temp = 125
      if corner_temp > 50
        let drift_temp = -40
      end
      let drift_supply = 1.32
      if supply > 1.25
        let drift_supply = 1.08
      end
    end
    * the supply moves within the same transient. the clock source keeps the corner's level,
    * which the clock buffer restores to the new rail.
    if stage = 2
      let level = drift_supply
      alter vsup dc = drift_supply
    end
    if stage = 4
      let level = supply
      alter vsup dc = supply
      option temp = $&drift_temp
      let running = 0
    end
    if stage = 2 or stage = 4
      let code = found
      let up = 0
      let held_up = 0
      let held_down = 0
      let blocks = 0
      let search_on = 1
    end
    if stage = 1 or stage = 3 or stage = 5
      let search_on = 0
      let low = -window
      let high = window
      let moved_low = 0
      let moved_high = 0
      let steps_left = bisection_steps
      let shifts = 0
    end
    if stage = 6
      let finished = 1
    end
  end
end

* figures from the constant plot
destroy all
let trim_code = found
let drift_temp_mv = 1000 * abs(drift_trips[1])
let drift_supply_mv = 1000 * abs(drift_trips[0])
let tracked_temp_code = tracked_codes[1]
let tracked_supply_code = tracked_codes[0]
let tracked_temp_blocks = tracked_blocks[1]
let tracked_supply_blocks = tracked_blocks[0]
let residual_drift_mv = drift_temp_mv
if drift_supply_mv > drift_temp_mv
  let residual_drift_mv = drift_supply_mv
end
print trim_code residual_mv decisions
print drift_temp drift_supply tracked_temp_code tracked_supply_code tracked_temp_blocks tracked_supply_blocks
print drift_temp_mv drift_supply_mv residual_drift_mv
rusage all
.endc
