* driver_lsb
.subckt driver_lsb bit enable bottom vref vdd vss

* pull-up gate = nand(bit, enable)
* the long nmos stack softens the pmos turn-on and keeps the pmos off until the nmos has let go
xmua up_bar bit vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmub up_bar enable vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmud up_bar bit up_1 vss sg13_lv_nmos w=0.45u l=0.5u
xmue up_1 enable vss vss sg13_lv_nmos w=0.45u l=0.5u

* pull-down gate = nand(bit, enable)
* the plate stays grounded until enable rises, so no plate moves or floats before the top plates
* do. the long pmos devices turn the nmos on 3 to 4 ns after the pmos has turned off.
xmda down bit vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdb down enable vdd vdd sg13_lv_pmos w=0.3u l=1u
xmdd down bit down_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmde down_1 enable vss vss sg13_lv_nmos w=0.3u l=0.13u

* output
xmop bottom up_bar vref vdd sg13_lv_pmos w=2u l=0.13u
xmon bottom down vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends driver_lsb
