kawa-sar restart: inputs beyond full scale, then reset in the middle of a conversion and a fresh calibration
.include spice/sar_logic.spice
.include spice/frontend.spice
.include spice/dac_array.spice
.include spice/kawa_sar_core.spice
.include benches/macro_pins.spice

.param period=125n
.param t_release=2.03u
.param t_first=8.875u
.param t_reset='t_first + 2*16*period + 6*period + 30n'
.param t_again='t_reset + 4*period'
.param t_stop='t_again + 56*period + 13*period + 200n'

* 20 mV beyond full scale on either side, then the centre of code 639
.param vd3='vref*(639 - 511)/512'
.param t2='t_first + 8*period'
.param t3='t2 + 16*period'
vinps inps 0 pwl(0 0 1u 0.92 {t2} 0.92 {t2 + 5n} 0 {t3} 0 {t3 + 5n} {vcm + vd3/2})
vinns inns 0 pwl(0 0 1u 0 {t2} 0 {t2 + 5n} 0.92 {t3} 0.92 {t3 + 5n} {vcm - vd3/2})

vrstn rstns 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd} {t_reset} {vdd} {t_reset + 100p} 0
+ {t_again} 0 {t_again + 100p} {vdd})

.tran 0.5n {t_stop} 0 2n uic

.control
* reltol 1e-5 carries the latch through decisions near its trip point (fast_cold stopped at 1e-4),
* and xtrtol keeps the truncation tolerance at 7, which ngspice cuts to 1 with xspice devices
set xtrtol=7
option reltol=1e-5
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt all
rusage time totalcputime accept rejected
.endc
.end
