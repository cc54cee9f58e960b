* driver
.subckt driver bit hiz bottom vref vdd vss

* hiz release delay
* starved on the released edges only: the output turns on 0.68 ns (fast_cold) to
* 2.3 ns (slow_hot) after the sampling switches are off (settle bench), while hiz
* still disables it at once. the long devices sit on the output side so that their
* channel charge cannot jump onto the output when the short device turns on.
xmd1p hiz_1p hiz vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmd1s hiz_1 vss hiz_1p vdd sg13_lv_pmos w=0.15u l=6u
xmd1n hiz_1 hiz vss vss sg13_lv_nmos w=0.15u l=0.13u
xmd2p hiz_late hiz_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmd2s hiz_late vdd hiz_2n vss sg13_lv_nmos w=0.15u l=6u
xmd2n hiz_2n hiz_1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit delay
* about 1 ns, so that the lsb plates, which never go to high impedance, move only
* after the top plates float on the edge that ends track
xmb1p bit_1p bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb1s bit_1 vss bit_1p vdd sg13_lv_pmos w=0.15u l=3u
xmb1t bit_1 vdd bit_1n vss sg13_lv_nmos w=0.15u l=3u
xmb1n bit_1n bit vss vss sg13_lv_nmos w=0.15u l=0.13u
xmb2p bit_late bit_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb2n bit_late bit_1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* enable = nor(hiz, hiz_late)
xmea enable_mid hiz vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmeb enable hiz_late enable_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmec enable hiz vss vss sg13_lv_nmos w=0.3u l=0.13u
xmed enable hiz_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmfp disable enable vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmfn disable enable vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-up gate = nand(bit, enable, down_bar)
* the long stack softens the pmos turn-on, which limits the overshoot of plates that
* are already at vref
xmua up_bar bit_late vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmub up_bar enable vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmuc up_bar down_bar vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmud up_bar bit_late up_1 vss sg13_lv_nmos w=0.45u l=0.5u
xmue up_1 enable up_2 vss sg13_lv_nmos w=0.45u l=0.5u
xmuf up_2 down_bar vss vss sg13_lv_nmos w=0.45u l=0.5u
xmvp up up_bar vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmvn up up_bar vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-down gate = nor(bit, disable, up)
* the long stack turns the nmos on 3 to 4 ns after the pmos side (driver_delay.csv),
* so on a trial the plates going up lead, which limits how far top_m undershoots
xmda down_1 bit_late vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdb down_2 disable down_1 vdd sg13_lv_pmos w=0.3u l=1u
xmdc down up down_2 vdd sg13_lv_pmos w=0.3u l=1u
xmdd down bit_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmde down disable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdf down up vss vss sg13_lv_nmos w=0.3u l=0.13u
xmwp down_bar down vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmwn down_bar down vss vss sg13_lv_nmos w=0.3u l=0.13u

* output
* 16 units settle to 0.1 LSB in 27 ns up and 37 ns down at slow_hot (driver_delay.csv)
xmop bottom up_bar vref vdd sg13_lv_pmos w=2u l=0.13u
xmon bottom down vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends driver
