* decap
.subckt decap vdd vss

* supply decoupling on the macro
* 800 um2 of thin gate oxide is about 10 pF (12.6 fF/um2 at typ), which holds vdd through the
* 1 Ohm of the supply pin while the comparator and the drivers switch. 2 um fingers keep the
* channel's series resistance under 0.1 Ohm at 100 MHz.
xmdecap vss vdd vss vss sg13_lv_nmos w=400u l=2u ng=50
.ends decap
