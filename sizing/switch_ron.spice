switch on-resistance against gate overdrive and input level
vs s 0 0
vg g s 1
vd1 d1 s 1m
xm1 d1 g s 0 sg13_lv_nmos w=1u l=0.13u
vd4 d4 s 1m
xm4 d4 g s 0 sg13_lv_nmos w=4u l=0.13u

.control
set num_threads=1
set wr_singlescale
set appendwrite
let gate = 0.7
while gate < 1.25
  alter vg dc = gate
  dc vs 0 0.9 0.3
  let vgs = 0*v(s) + gate
  let r1 = 1m/(-i(vd1))
  let r4 = 1m/(-i(vd4))
  wrdata table.txt vgs r1 r4
  let gate = gate + 0.1
end
.endc
.end
