reset switch leakage into a top plate below vrst
vrst r 0 0.3
vtop t 0 0
vg0 g0 0 0
vd0 r0 r 0
xm0 r0 g0 t 0 sg13_lv_nmos w=1u l=0.13u
vg1 g1 0 -0.1
vd1 r1 r 0
xm1 r1 g1 t 0 sg13_lv_nmos w=1u l=0.13u
vg2 g2 0 -0.2
vd2 r2 r 0
xm2 r2 g2 t 0 sg13_lv_nmos w=1u l=0.13u
vg3 g3 0 -0.3
vd3 r3 r 0
xm3 r3 g3 t 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
set wr_singlescale
dc vtop -0.15 0.3 0.05
let i0 = i(vd0)
let i1 = i(vd1)
let i2 = i(vd2)
let i3 = i(vd3)
wrdata table.txt i0 i1 i2 i3
.endc
.end
