kawa-sar convert: whole converter from a supply ramp, calibration, four dc inputs
.include spice/sar_logic.spice
.include spice/frontend.spice
.include spice/dac_array.spice
.include spice/kawa_sar_core.spice
.include benches/macro_pins.spice

.param period=125n
.param t_release=2.03u
.param t_first=8.875u
.param t_stop='t_first + 3*16*period + 13*period + 200n'

* inputs at the centres of codes 51, 384, 639 and 972, each changed in the middle of the conversion before
.param vd1='vref*(51 - 511)/512'
.param vd2='vref*(384 - 511)/512'
.param vd3='vref*(639 - 511)/512'
.param vd4='vref*(972 - 511)/512'
.param t2='t_first + 8*period'
.param t3='t2 + 16*period'
.param t4='t3 + 16*period'
vinps inps 0 pwl(0 0 1u {vcm + vd1/2} {t2} {vcm + vd1/2} {t2 + 5n} {vcm + vd2/2}
+ {t3} {vcm + vd2/2} {t3 + 5n} {vcm + vd3/2} {t4} {vcm + vd3/2} {t4 + 5n} {vcm + vd4/2})
vinns inns 0 pwl(0 0 1u {vcm - vd1/2} {t2} {vcm - vd1/2} {t2 + 5n} {vcm - vd2/2}
+ {t3} {vcm - vd2/2} {t3 + 5n} {vcm - vd3/2} {t4} {vcm - vd3/2} {t4 + 5n} {vcm - vd4/2})

vrstn rstns 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})

.tran 0.5n {t_stop} 0 2n uic

.control
* reltol 1e-5 carries the latch through decisions near its trip point (fast_cold stopped at 1e-4),
* and xtrtol keeps the truncation tolerance at 7, which ngspice cuts to 1 with xspice devices
set xtrtol=7
option reltol=1e-5
* one input device's threshold raised 30 mV, the side that needs a trim code above mid-scale,
* so the run shows the logic and the core's trim wiring removing an offset. the post script reads
* the shift from this run's log for the model
let input_shift_v = 0.03
print input_shift_v
let delvto_drawn = @n.xcore.xcmp.xinn.nsg13_lv_pmos[delvto]
alter @n.xcore.xcmp.xinn.nsg13_lv_pmos[delvto] = delvto_drawn + input_shift_v
run
set wr_singlescale
set wr_vecnames
wrdata convert.txt all
rusage time totalcputime accept rejected
.endc
.end
