trim bench: comparator offset search and trip points on the dac top plates, calibration view
.include spice/dac_array.spice
.include spice/calibration_view.spice
.csparam supply={vdd}
.csparam reset_level={vrst}
.option noinit

* the output latch starts in a set state, since an operating point with both nand inputs high
* settles on its metastable point and the transient then stalls resolving it
.ic v(outp)=0 v(outn)={vdd}

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 decap $ the macro's own supply decoupling
vref_source vref_in 0 {vref}
rref vref_in vref 10

* trip voltage as vrstp = vrst + vd/2 and vrstn = vrst - vd/2, through the top-plate reset switches
vrstp_source vrstp_in 0 {vrst}
rrstp vrstp_in vrstp 10
vrstn_source vrstn_in 0 {vrst}
rrstn vrstn_in vrstn 10

* top plates held in reset, every bottom plate grounded by its driver
vhigh high_in 0 {vdd}
xbrst rst_top high_in vdd 0 sg13g2_buf_2
xview top_mp top_lp top_mn top_ln rst_top vdd vdd vdd vdd vref vrstp vrstn vdd 0 calibration_view

* comparator clock, evaluating while clk is low. the cycle is 40 ns, since every time point of the
* run is at most 0.1 ns apart: 18 ns of evaluation hold a decision at every corner, and 21 ns of
* reset settle the top plates after a change of vd
vclk clk_in 0 pulse({vdd} 0 2n 0.5n 0.5n 18n 40n)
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

* one transient of clock cycles. 3 ns into each reset the run stops, outp is read (the output
* latch holds it through the reset), and the code, the search unit and vd for the next cycle are
* set. they change while the reset holds di at ground, so an opened trim unit keeps no charge from
* the last decision. each cycle also gives di_p - di_n where the lat nodes start to regenerate,
* which is nearly linear in vd and only places the bisection windows. every trip point printed
* lies between two decisions.
.control
save v(outp) v(di_p) v(di_n) v(xcmp.lat_p) v(xcmp.lat_n)
let half = supply / 2
let period = 40n
let cycles_max = 60
let stop_at = 24n
let cycle = 0
let phase = 0
let done = 0
let failed = 0
let restarts = 0
let stalled = 0

let code = 32
let search_on = 1
let vd = 0
let decision = 0
let last = 0
let rest = 0
let di_diff = 0

let bit = 5
let found = 0

let steps = 0
let steps_left = 0
let low = 0
let high = 0
let width = 0
let resolution = 0
let moved_low = 0
let moved_high = 0
let shifts = 0
let trip = 0

let fit_n = 0
let fit_x = 0
let fit_f = 0
let fit_xx = 0
let fit_xf = 0
let gain_found = 0
let zero_found = 0
let latch_found = 0
let latch_slope = 0
let zero_top = 0
let trip_found = 0
let trip_top = 0
let trip_bottom = 0
let trip_middle = 0
let gain_top = 0
let gain_guess = 0
let probes = 0
let probe_x = 0
let probe_f = 0
let zero_guess = 0
let step_mv = 0
let predicted = 0
let known_low = -1
let known_high = 1

* the 0.08 ns step limit keeps the step below the latch's regeneration time constant. with 0.5 ns a
* step could leap over the nearly linear integration ramp into the regeneration, and the run
* stopped with 'trouble with node vdd' at both fast_hot_low and slow_cold_bcs. 0.1 ns still
* stalled two samples at fast_cold, where the latch regenerates fastest.
alter vse dc = supply
alter vt5 dc = supply
stop when time = $&stop_at
tran 0.08n 2.44u 0 0.08n

while cycle < cycles_max
  let last = length(v(outp)) - 1
  let stalled = 0
  if abs(time[last] - stop_at) > 1n
    let stalled = 1
  end

  * a cycle whose transient stopped early runs again in a new transient, with vd moved by 0.4 of
  * the resolution, which stays inside the bracket, and its decision counts at the vd that was run
  if stalled = 1
    let restarts = restarts + 1
    echo note: the cycle after decision $&cycle stopped early and runs again from an operating point
    if restarts > 3
      echo error: the transient stalled more than three times
      let failed = 1
      break
    end
    if restarts = 1
      let vd = vd + 0.4 * resolution
    end
    if restarts = 2
      let vd = vd - 0.8 * resolution
    end
    if restarts = 3
      let vd = vd + 0.2 * resolution
    end
  else
    let decision = v(outp)[last]
    let lat_mean = (v(xcmp.lat_p) + v(xcmp.lat_n)) / 2
    let di_split = v(di_p) - v(di_n)
    meas tran regeneration when lat_mean = 0.1 rise=last
    meas tran di_diff find di_split at=$&regeneration
    let cycle = cycle + 1
    echo trace $&cycle $&phase $&code $&search_on $&vd $&decision $&di_diff

    * search with one decision a trial, outp = 1 clearing the bit. the logic's vote of seven
    * decisions only averages noise, which a transient does not have
    if phase = 0
      if decision < half
        let found = code
      end
      let bit = bit - 1
      if bit >= 0
        let code = found + 2 ^ bit
      else
        let phase = 1
        let code = found
        let search_on = 0
        let low = -1.6m
        let high = 1.6m
        let resolution = 0.05m
        let steps = 6
        let steps_left = steps
        let moved_low = 0
        let moved_high = 0
        let shifts = 0
        let vd = (low + high) / 2
      end
    else
      * every decision at an end code or at code 32 narrows the bracket that the trip point is known
      * to lie in, which a prediction outside it gives way to
      if phase >= 2
        if decision > half and vd < known_high
          let known_high = vd
        end
        if decision < half and vd > known_low
          let known_low = vd
        end
      end

      * bisection, phases 1, 3, 5 and 7, with the window moved on when every decision went one way
      if phase % 2 = 1
        if decision > half
          let high = vd
          let moved_high = 1
        else
          let low = vd
          let moved_low = 1
        end
        if phase = 1
          let fit_n = fit_n + 1
          let fit_x = fit_x + vd
          let fit_f = fit_f + di_diff
          let fit_xx = fit_xx + vd * vd
          let fit_xf = fit_xf + vd * di_diff
        end
        let steps_left = steps_left - 1
        if steps_left = 0
          if moved_low = 1 and moved_high = 1
            let trip = (low + high) / 2
          else
            let shifts = shifts + 1
            if shifts > 6
              let failed = 1
              let done = 1
            end
            let width = resolution * 2 ^ steps
            if moved_high = 0
              let high = low + width
              let moved_low = 1
            else
              let low = high - width
              let moved_high = 1
            end
            let steps_left = steps
          end
        end
        if steps_left > 0
          let vd = (low + high) / 2
        else
          if phase = 1
            let trip_found = trip
            let gain_found = (fit_n * fit_xf - fit_x * fit_f) / (fit_n * fit_xx - fit_x * fit_x)
            let zero_found = (fit_x - fit_f / gain_found) / fit_n
            let latch_found = trip_found - zero_found
            let phase = 2
            let code = 63
            let known_low = -1
            let known_high = 1
            let vd = trip_found - (63 - found) * 2.2m
          end
          if phase = 3
            let trip_top = trip
            let step_mv = (trip_found - trip_top) / (63 - found)
            let latch_slope = (trip_top - zero_top - latch_found) / (63 - found)
            let phase = 4
            let code = 0
            let known_low = -1
            let known_high = 1
            let gain_guess = gain_found + (gain_found - gain_top) * found / (63 - found)
            let vd = trip_found + found * step_mv
          end
          if phase = 5
            let trip_bottom = trip
            let phase = 6
            let code = 32
            let known_low = -1
            let known_high = 1
            let search_on = 1
            let gain_guess = gain_found
            let vd = trip_found + (found - 31.5) * step_mv
          end
          if phase = 7
            let trip_middle = trip
            let done = 1
          end
        end
      else
        * probes, phases 2, 4 and 6: the zero of di_diff, moved by the latch's share found at the
        * found code, sets a window of 0.8 mV with 0.2 mV steps
        if phase = 2 and probes = 0
          let probes = 1
          let probe_x = vd
          let probe_f = di_diff
          let vd = vd - di_diff / gain_found
        else
          if phase = 2
            let gain_top = (di_diff - probe_f) / (vd - probe_x)
            let gain_guess = gain_top
          end
          let zero_guess = vd - di_diff / gain_guess
          let predicted = zero_guess + latch_found + latch_slope * (code - found)
          let resolution = 0.2m
          let steps = 2
          * the latch's share grows with the distance from the found code, by 0.6 to 1% of it in the
          * first samples, so the end codes get a first guess of 0.8% before code 63 measures it
          if phase = 2
            let zero_top = zero_guess
            let predicted = predicted + 0.008 * (zero_guess - zero_found)
          end
          let phase = phase + 1
          let steps_left = steps
          let low = predicted - resolution * 2 ^ (steps - 1)
          let high = predicted + resolution * 2 ^ (steps - 1)
          let moved_low = 0
          let moved_high = 0

          * at slow_cold the two probes at code 63 can disagree with the decisions they gave, and the
          * window then lies outside the bracket, so the bracket itself is bisected
          if predicted <= known_low or predicted >= known_high
            let low = known_low
            let high = known_high
            if known_low > -1
              let moved_low = 1
            end
            if known_high < 1
              let moved_high = 1
            end
            let steps = 0
            let width = high - low
            while width > resolution
              let width = width / 2
              let steps = steps + 1
            end
            let steps_left = steps
          end
          let shifts = 0
          let vd = (low + high) / 2
        end
      end
    end

  end

  if done = 1
    break
  end
  let rest = code
  alter vt0 dc = supply * (rest % 2)
  let rest = floor(rest / 2)
  alter vt1 dc = supply * (rest % 2)
  let rest = floor(rest / 2)
  alter vt2 dc = supply * (rest % 2)
  let rest = floor(rest / 2)
  alter vt3 dc = supply * (rest % 2)
  let rest = floor(rest / 2)
  alter vt4 dc = supply * (rest % 2)
  let rest = floor(rest / 2)
  alter vt5 dc = supply * (rest % 2)
  alter vse dc = supply * search_on
  alter vrstp_source dc = reset_level + vd / 2
  alter vrstn_source dc = reset_level - vd / 2
  if stalled = 1
    delete all
    let stop_at = 24n
    stop when time = $&stop_at
    tran 0.08n 2.44u 0 0.08n
  else
    let stop_at = stop_at + period
    stop when time = $&stop_at
    resume
  end
end

if done = 1 and failed = 0
  let trim_code = found
  let raw_offset_mv = 1000 * trip_middle
  let residual_mv = 1000 * abs(trip_found)
  let reach_top_mv = 1000 * abs(trip_top - trip_middle)
  let reach_bottom_mv = 1000 * abs(trip_bottom - trip_middle)
  let range_mv = reach_top_mv
  if reach_bottom_mv < reach_top_mv
    let range_mv = reach_bottom_mv
  end
  let decisions = cycle
  print trim_code raw_offset_mv residual_mv reach_top_mv reach_bottom_mv range_mv decisions
else
  echo error: a trip point was not bracketed within the decisions allowed, so no figure is printed
end
rusage time totaltime
.endc
