sar logic through d_cosim: two calibrations, conversions and offset tracking
.param vdd=1.2 period=125n edge=100p
.param release_first=300n assert_second=135740n release_second=136350n
.include sar_logic.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_n 0 pwl(0 0 {release_first} 0 {release_first+edge} {vdd}
+ {assert_second} {vdd} {assert_second+edge} 0 {release_second} 0 {release_second+edge} {vdd})

xlogic clk rst_n cmp track rst_top en_n
+ bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ trim5 trim4 trim3 trim2 trim1 trim0 search ready done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd 0 sar_logic

* output words as numbers
btrim trim_code 0 v = 32*(v(trim5)>{vdd/2}) + 16*(v(trim4)>{vdd/2}) + 8*(v(trim3)>{vdd/2})
+ + 4*(v(trim2)>{vdd/2}) + 2*(v(trim1)>{vdd/2}) + (v(trim0)>{vdd/2})
bcodep code_p 0 v = 512*(v(bitp9)>{vdd/2}) + 256*(v(bitp8)>{vdd/2}) + 128*(v(bitp7)>{vdd/2})
+ + 64*(v(bitp6)>{vdd/2}) + 32*(v(bitp5)>{vdd/2}) + 16*(v(bitp4)>{vdd/2}) + 8*(v(bitp3)>{vdd/2})
+ + 4*(v(bitp2)>{vdd/2}) + 2*(v(bitp1)>{vdd/2}) + (v(bitp0)>{vdd/2})
bcoden code_n 0 v = 512*(v(bitn9)>{vdd/2}) + 256*(v(bitn8)>{vdd/2}) + 128*(v(bitn7)>{vdd/2})
+ + 64*(v(bitn6)>{vdd/2}) + 32*(v(bitn5)>{vdd/2}) + 16*(v(bitn4)>{vdd/2}) + 8*(v(bitn3)>{vdd/2})
+ + 4*(v(bitn2)>{vdd/2}) + 2*(v(bitn1)>{vdd/2}) + (v(bitn0)>{vdd/2})
bdout dout_code 0 v = 512*(v(dout9)>{vdd/2}) + 256*(v(dout8)>{vdd/2}) + 128*(v(dout7)>{vdd/2})
+ + 64*(v(dout6)>{vdd/2}) + 32*(v(dout5)>{vdd/2}) + 16*(v(dout4)>{vdd/2}) + 8*(v(dout3)>{vdd/2})
+ + 4*(v(dout2)>{vdd/2}) + 2*(v(dout1)>{vdd/2}) + (v(dout0)>{vdd/2})

* comparator offset in trim steps, 2 and 62 after rounding, then moved so that tracking
* moves the code down to 0, up to 2, and up to 63
voffset offset 0 pwl(0 2.4 8000n 2.4 8001n -1.3 77500n -1.3 77501n 1.8
+ 136000n 1.8 136001n 61.7 144000n 61.7 144001n 63.8)

* input of each conversion as a code, changed in reset cycle 15
vtarget target 0 pwl(0 51.5 9000n 51.5 9001n 384.5 11000n 384.5 11001n 639.5
+ 13000n 639.5 13001n 972.5 15000n 972.5 15001n 682.5 137000n 682.5 137001n 341.5)

* three of every seven votes are upset, so only a 4 of 7 majority finds the code.
* probes come every 16 cycles, so seven probes in a row meet every phase of these sources once
* and a block sees exactly three or two upsets.
vupset upset 0 pulse(0 1 0 {edge} {edge} {3*period-edge} {7*period})
vupset_two upset_two 0 pulse(0 1 0 {edge} {edge} {2*period-edge} {7*period})

* three upsets a probe block in the first block after the first calibration, two elsewhere
vprobe_mode probe_mode 0 pwl(0 1 21500n 1 21501n 0)

* ideal comparator: offset against trim while the top plates are reset, else code against input
* the search unit moves the trip point half a step
bcmp cmp 0 v = {vdd} * (v(rst_top) > {vdd/2}
+ ? ((v(trim_code) - 0.5*(v(search) > {vdd/2}) > v(offset))
+   != (v(ready) > {vdd/2} ? (v(probe_mode) > 0.5 ? v(upset) : v(upset_two)) > 0.5 : v(upset) > 0.5))
+ : (v(code_p) > v(target)))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 187.5u
wrdata logic_cosim.txt v(clk) v(rst_n) v(cmp) v(track) v(rst_top) v(en_n) v(search) v(ready) v(done)
+ v(trim_code) v(code_p) v(code_n) v(dout_code)
.endc
.end
