* driver
.subckt driver bit hiz bottom vref vdd vss

* enable
* released through the starved 0.15/6 um pmos, so the output turns on a few ns after the
* sampling switches are off, while hiz still disables it at once
xmep enable hiz vdd vdd sg13_lv_pmos w=0.15u l=6u
xmen enable hiz vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdp disable enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdn disable enable vss vss sg13_lv_nmos w=0.15u l=0.13u

* pull-up gate = nand(bit, enable)
* the 4 um stack delays the pmos turn-on past the opening of the top plates, which the
* lsb plates need because they never go to high impedance
xmua up_bar bit vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmub up_bar enable vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmuc up_bar bit up_1 vss sg13_lv_nmos w=0.3u l=4u
xmud up_1 enable vss vss sg13_lv_nmos w=0.3u l=4u

* pull-down gate = nor(bit, disable)
* the 2 um stack turns the nmos on after the pmos side, so on a trial the plates going
* up lead, which limits how far top_m undershoots
xmda down_1 bit vdd vdd sg13_lv_pmos w=0.3u l=2u
xmdb down disable down_1 vdd sg13_lv_pmos w=0.3u l=2u
xmdc down bit vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdd down disable vss vss sg13_lv_nmos w=0.3u l=0.13u

* output
* 16 units settle to 0.1 LSB in 30 ns up and 32 ns down at slow_hot (driver_delay.csv)
xmop bottom up_bar vref vdd sg13_lv_pmos w=2u l=0.13u
xmon bottom down vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends driver
