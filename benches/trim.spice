trim bench: comparator offset search and trip points with the trim array and dac top plates
.csparam supply={vdd}

* reltol 1e-5: at 1e-4 a decision within a few microvolts of the trip point can stall the timestep
.option noinit reltol=1e-5

* the output latch starts in a set state, since an operating point with both nand inputs high
* settles on its metastable point and the transient then stalls resolving it
.ic v(outp)=0 v(outn)={vdd}

* supply
vsup sup 0 {vdd}
rsup sup vdd 1
cw_vdd vdd 0 50f $ n-wells and rails of the cells on this supply

* comparator clock, evaluating while clk is low from 10 ns on
vclk clk_in 0 pulse({vdd} 0 10n 0.5n 0.5n 62n 125n)
xbclk clk clk_in vdd 0 sg13g2_buf_1
ven en_in 0 0
xben en_n en_in vdd 0 sg13g2_buf_1
xclkb clkb clk en_n vdd 0 sg13g2_or2_1

* top plates held at vrst +- vd/2 through reset switches sized as in the sampler
vrst vrst_in 0 {vrst}
rrst vrst_in vrst 10
vdp rst_p vrst dc 0
vdn rst_n vrst dc 0
vrg rst_top_in 0 {vdd}
xbrg rst_top rst_top_in vdd 0 sg13g2_buf_1
xrmp top_mp rst_top rst_p 0 sg13_lv_nmos w=4u l=0.13u
xrlp top_lp rst_top rst_p 0 sg13_lv_nmos w=1u l=0.13u
xrmn top_mn rst_top rst_n 0 sg13_lv_nmos w=4u l=0.13u
xrln top_ln rst_top rst_n 0 sg13_lv_nmos w=1u l=0.13u

* dac with every bottom plate at ground
vbotp botp 0 0
vbotn botn 0 0
xdac top_mp top_lp top_mn top_ln botp botp botp botp botp botp botp botp botp botp botp
+ botn botn botn botn botn botn botn botn botn botn botn 0 cdac

* trim code and search unit
vt5 t5_in 0 0
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vse search_in 0 0
xbt5 trim5 t5_in vdd 0 sg13g2_buf_1
xbt4 trim4 t4_in vdd 0 sg13g2_buf_1
xbt3 trim3 t3_in vdd 0 sg13g2_buf_1
xbt2 trim2 t2_in vdd 0 sg13g2_buf_1
xbt1 trim1 t1_in vdd 0 sg13g2_buf_1
xbt0 trim0 t0_in vdd 0 sg13g2_buf_1
xbse search search_in vdd 0 sg13g2_buf_1

* comparator, trim and the logic's input buffers
xcmp top_mp top_mn clkb outp outn di_p di_n vdd 0 comparator
xtrim di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd 0 trim_array
xbop cmp outp vdd 0 sg13g2_buf_1
xbon cmpn outn vdd 0 sg13g2_buf_1

.control
save v(outp)
let half = supply / 2
let code = 0
let rest = 0
let bit = 0
let weight = 0
let ones = 0
let vote = 0
let decision = 0
let time_at = 0
let job = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let steps = 0
let moved_low = 0
let moved_high = 0
let found = 0
let trips = vector(4)

* search as the logic runs it: per bit a trial, seven decisions at the rising clock edges,
* and a majority of outp = 1 clears the bit
alter vse dc = supply
let bit = 5
while bit >= 0
  let weight = 2 ^ bit
  let code = code + weight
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
  tran 1n 822.5n
  let ones = 0
  let vote = 1
  while vote <= 7
    let time_at = 72.4n + (vote - 1) * 125n
    meas tran decision find v(outp) at=$&time_at
    if decision > half
      let ones = ones + 1
    end
    let vote = vote + 1
  end
  if ones >= 4
    let code = code - weight
  end
  destroy
  let bit = bit - 1
end
let found = code

* trip points by bisection: code 32 with the search unit, then the found code, 63 and 0 without it.
* the output latch holds a decision, so it is read 25 ns into the first evaluation instead of at
* the clock edge. the 0.1 ns step limit keeps the step below the latch's regeneration time constant,
* since steps near it can stall the timestep at decisions close to the trip point.
let job = 0
while job < 4
  if job = 0
    let code = 32
    let low = -0.08
    let high = 0.08
    let steps = 12
  end
  if job = 1
    alter vse dc = 0
    let code = found
    let low = -0.008
    let high = 0.008
    let steps = 9
  end
  if job = 2
    let code = 63
    let low = trips[0] - 0.15
    let high = trips[0] + 0.005
    let steps = 11
  end
  if job = 3
    let code = 0
    let low = trips[0] - 0.005
    let high = trips[0] + 0.15
    let steps = 11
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
  let moved_low = 0
  let moved_high = 0
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alter vdp dc = middle / 2
    alter vdn dc = -middle / 2
    tran 0.1n 35n
    meas tran decision find v(outp) at=34.9n
    if decision > half
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    destroy
    let step = step + 1
  end
  if moved_low = 0
    echo error: trip point below the bisection window
  end
  if moved_high = 0
    echo error: trip point above the bisection window
  end
  let trips[job] = (low + high) / 2
  let job = job + 1
end

let raw_offset_mv = 1000 * trips[0]
let residual_mv = 1000 * abs(trips[1])
let range_mv = 1000 * abs(trips[2] - trips[0])
if abs(trips[3] - trips[0]) < abs(trips[2] - trips[0])
  let range_mv = 1000 * abs(trips[3] - trips[0])
end
let trim_code = found
print trim_code raw_offset_mv residual_mv range_mv
.endc
