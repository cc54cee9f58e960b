cdac bridge bench: weight of the lsb array on the m node against 31/32 of an msb unit

vsupply vdd 0 {vdd}
vrst_source vrst 0 {vrst}

* top plates reset to vrst through the sampler's reset switches until 10 ns, then left
* floating with the switches' junctions on them
vreset_source reset_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xbuffer_reset rst_top reset_in vdd 0 sg13g2_buf_2
xreset_mp top_mp rst_top vrst 0 sg13_lv_nmos w=4u l=0.13u
xcascode_lp top_lp vdd reset_lp 0 sg13_lv_nmos w=0.5u l=0.13u
xreset_lp reset_lp rst_top vrst 0 sg13_lv_nmos w=0.5u l=0.13u
xreset_mn top_mn rst_top vrst 0 sg13_lv_nmos w=4u l=0.13u
xcascode_ln top_ln vdd reset_ln 0 sg13_lv_nmos w=0.5u l=0.13u
xreset_ln reset_ln rst_top vrst 0 sg13_lv_nmos w=0.5u l=0.13u

* bottom plates start at code 1000000000 on p and its complement on n, with the lsb
* plates at ground through the reset as in track. the n lsb plates then rise with the
* first trial at 12 ns. the lsb arrays move at 20 ns and the one-unit msb bits at 40 ns,
* p up and n down, as a trial code and its complement do. bits 8 to 6 and bit 9 finish
* the mid-scale transition in an order that keeps every top plate within 0.2 to 1.2 V.
vlsbp lsbp 0 pwl(0 0 20n 0 20.2n {vref})
vunitp unitp 0 pwl(0 0 40n 0 40.2n {vref})
vmidp midp 0 pwl(0 0 60n 0 60.2n {vref})
vmsbp msbp 0 pwl(0 {vref} 80n {vref} 80.2n 0)
vlsbn lsbn 0 pwl(0 0 12n 0 12.2n {vref} 20n {vref} 20.2n 0)
vunitn unitn 0 pwl(0 {vref} 40n {vref} 40.2n 0)
vmsbn msbn 0 pwl(0 0 60n 0 60.2n {vref})
vmidn midn 0 pwl(0 {vref} 80n {vref} 80.2n 0)

xdac top_mp top_lp top_mn top_ln 0 msbp midp midp midp unitp lsbp lsbp lsbp lsbp lsbp
+ 0 msbn midn midn midn unitn lsbn lsbn lsbn lsbn lsbn 0 cdac

.tran 0.1n 100n
.save v(top_mp) v(top_mn) v(top_lp) v(top_ln)

.control
set num_threads=1
run

meas tran p0 find v(top_mp) at=19n
meas tran p1 find v(top_mp) at=39n
meas tran p2 find v(top_mp) at=59n
meas tran p3 find v(top_mp) at=79n
meas tran p4 find v(top_mp) at=99n
meas tran n0 find v(top_mn) at=19n
meas tran n1 find v(top_mn) at=39n
meas tran n2 find v(top_mn) at=59n
meas tran n3 find v(top_mn) at=79n
meas tran n4 find v(top_mn) at=99n

* step of each group on m
let lsb_array_p = p1 - p0
let unit_p = p2 - p1
let middle_p = p3 - p2
let msb_p = p3 - p4
let lsb_array_n = n0 - n1
let unit_n = n1 - n2
let msb_n = n3 - n2
let middle_n = n3 - n4

* error of the lsb array against 31 lsb, with the one-unit bit as 32 lsb
let bridge_error_p_lsb = 32*lsb_array_p/unit_p - 31
let bridge_error_n_lsb = 32*lsb_array_n/unit_n - 31
let bridge_error_lsb = bridge_error_p_lsb
if abs(bridge_error_n_lsb) > abs(bridge_error_p_lsb)
  let bridge_error_lsb = bridge_error_n_lsb
end

* mid-scale step, bit 9 against bits 8 to 0, over the mean lsb of the whole range
let range_p = msb_p + middle_p + unit_p + lsb_array_p
let range_n = msb_n + middle_n + unit_n + lsb_array_n
let midscale_dnl_p_lsb = 1023*(msb_p - middle_p - unit_p - lsb_array_p)/range_p - 1
let midscale_dnl_n_lsb = 1023*(msb_n - middle_n - unit_n - lsb_array_n)/range_n - 1

print bridge_error_lsb bridge_error_p_lsb bridge_error_n_lsb
print midscale_dnl_p_lsb midscale_dnl_n_lsb
rusage time
.endc
.end
