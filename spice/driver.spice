* driver
.subckt driver bit enable disable bottom vref vdd vss

* pull-up gate = nand(bit, enable)
* the long nmos stack softens the pmos turn-on, which limits the overshoot of plates that
* are already at vref and keeps the pmos off until the nmos has let go
xmua up_bar bit vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmub up_bar enable vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmud up_bar bit up_1 vss sg13_lv_nmos w=0.45u l=0.5u
xmue up_1 enable vss vss sg13_lv_nmos w=0.45u l=0.5u

* pull-down gate = nor(bit, disable)
* the long pmos stack turns the nmos on 3 to 4 ns after the pmos has turned off, so on a
* trial the plates going up lead, which limits how far top_m undershoots
xmda down_1 bit vdd vdd sg13_lv_pmos w=0.15u l=2u
xmdb down disable down_1 vdd sg13_lv_pmos w=0.15u l=2u
xmdd down bit vss vss sg13_lv_nmos w=0.3u l=0.13u
xmde down disable vss vss sg13_lv_nmos w=0.3u l=0.13u

* output
* 16 units settle to 0.1 LSB in 27 ns up and 37 ns down at slow_hot (driver_delay.csv)
xmop bottom up_bar vref vdd sg13_lv_pmos w=2u l=0.13u
xmon bottom down vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends driver
