* sampler
.subckt sampler vin bottom5 bottom4 bottom3 bottom2 bottom1 bottom0 track vdd vss

* track delay
* the sampling switches open about 0.4 ns after the top plates, so the sample is
* taken on the top plates and their own charge injection lands on driven plates
xmt1p track_1 track vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt1n track_1 track vss vss sg13_lv_nmos w=0.15u l=0.13u
xmct1 vss track_1 vss vss sg13_lv_nmos w=1u l=1u
xmt2p track_2 track_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt2n track_2 track_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmct2 vss track_2 vss vss sg13_lv_nmos w=1u l=1u
xmt3p track_3 track_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt3n track_3 track_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmct3 vss track_3 vss vss sg13_lv_nmos w=1u l=1u
xmt4p track_late track_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmt4n track_late track_3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmt5p hold_late track_late vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmt5n hold_late track_late vss vss sg13_lv_nmos w=0.6u l=0.13u
xmt6p track_later hold_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmt6n track_later hold_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* boot_bottom release, two stages after track_later
* boot_bottom stays grounded until boot_gate has risen, so the charge drawn by the
* switch gates cannot pull it below ground
xmt7p hold_4 track_later vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt7n hold_4 track_later vss vss sg13_lv_nmos w=0.15u l=0.13u
xmct7 vss hold_4 vss vss sg13_lv_nmos w=1u l=1u
xmt8p track_5 hold_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt8n track_5 hold_4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmct8 vss track_5 vss vss sg13_lv_nmos w=1u l=1u
xmt9p hold_last track_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmt9n hold_last track_5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* bootstrap
* 18 x 18 um (0.5 pF) against about 60 fF of switch gates: boot_gate sits 0.89 vdd above vin
xcb boot_top boot_bottom cap_cmim w=18u l=18u
xmcharge boot_top boot_gate vdd boot_top sg13_lv_pmos w=1u l=0.13u
xmtop boot_top pass_gate boot_gate boot_top sg13_lv_pmos w=1.5u l=0.13u
xmpass_off pass_gate track_later vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpass_on pass_gate track_later boot_bottom vss sg13_lv_nmos w=0.5u l=0.13u
xmpass_follow pass_gate boot_gate boot_bottom vss sg13_lv_nmos w=0.5u l=0.13u
xmbottom boot_bottom boot_gate vin vss sg13_lv_nmos w=2u l=0.13u
xmbottom_off boot_bottom hold_last vss vss sg13_lv_nmos w=3u l=0.13u
* grounds boot_bottom at the start of hold, so boot_gate drops by vin before the
* discharge below turns on. at 2.5 um boot_gate follows through xmtop: a faster drop
* leaves it behind and stresses xmbottom, a slower one leaves it high for the discharge
xmbottom_early boot_bottom hold_late vss vss sg13_lv_nmos w=2.5u l=0.13u

* boot_gate discharge, cascoded
* cascode is precharged to vdd in track, so the cascode device sees boot_gate - vdd.
* it is pulled down two stages after boot_bottom is grounded, so the cascode device
* never holds boot_gate at vin above the bootstrap voltage. xmoff is wide to hold
* boot_gate near ground when vin steps down in hold (through the switch gates)
xmcascode boot_gate vdd cascode vss sg13_lv_nmos w=2u l=0.13u
xmcascode_on cascode hold_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmoff cascode hold_4 vss vss sg13_lv_nmos w=1.5u l=0.13u

* sampling switches
* 0.8 um fingers, one per unit, so every plate has the same time constant: 3 kOhm a
* unit (switch_ron.csv, slow_cold, vgs 0.9, vin 0.9) is 93 Ohm for the 32 units
xms4 bottom4 boot_gate vin vss sg13_lv_nmos w=12.8u l=0.13u ng=16
xms3 bottom3 boot_gate vin vss sg13_lv_nmos w=6.4u l=0.13u ng=8
xms2 bottom2 boot_gate vin vss sg13_lv_nmos w=3.2u l=0.13u ng=4
xms1 bottom1 boot_gate vin vss sg13_lv_nmos w=1.6u l=0.13u ng=2
xms0 bottom0 boot_gate vin vss sg13_lv_nmos w=0.8u l=0.13u
xms5 bottom5 boot_gate vin vss sg13_lv_nmos w=0.8u l=0.13u
.ends sampler
