* sampler
.subckt sampler vin bottom5 bottom4 bottom3 bottom2 bottom1 bottom0 top_m top_l track rst_top vrst vdd vss

* reset gate drive
xmr1p reset_bar rst_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr1n reset_bar rst_top vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr2p reset_gate reset_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr2n reset_gate reset_bar vss vss sg13_lv_nmos w=0.3u l=0.13u

* top_l reset, cascoded
* top_l rises to vref + vrst on the n side's first trial, 1.23 V at slow_cold, which is over
* vdd + 0.1 V across a single switch whose gate is grounded. the cascode's gate sits at vdd,
* so it splits that voltage with the switch. the cascode conducts while top_l is low, so its
* channel and the middle node count in CpL: 0.5 um each keeps that near 1 fF. about 12 kOhm
* in all (switch_ron.csv, slow_cold, vgs 0.8, vin 0.3) against the 2.2 pF on top_l is a
* 25 ns time constant, 15 of them in the track phase after the lsb plates drop; it carries
* no input current.
xmrlc top_l vdd reset_l vss sg13_lv_nmos w=0.5u l=0.13u
xmrl reset_l reset_gate vrst vss sg13_lv_nmos w=0.5u l=0.13u

* top_m reset
* 4 um: 550 Ohm (switch_ron.csv, slow_cold, vgs 0.8, vin 0.3), which with the 1 kOhm
* source and the sampling switches keeps the track time constant under 5 ns
xmrm top_m gate_m vrst vss sg13_lv_nmos w=4u l=0.13u

* top_m reset gate, held below ground in hold
* top_m falls to -0.14 V on the first trial near full scale. with its gate at 0 V the
* switch would leak 134 nA/um there at fast_hot, 0.39 nA/um with the gate at -0.3 V
* (switch_leak.csv). pulse grounds gate_m through low_rail while clamp holds low_rail
* at 0 V; kick then pushes low_rail and gate_m about 0.3 vdd below ground. clamp has
* its gate on gate_m, so it stays off below ground and nothing recharges low_rail.
xmr3p reset_late reset_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3n reset_late reset_gate vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcr3 vss reset_late vss vss sg13_lv_nmos w=1u l=1u
xmr4p kick reset_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr4n kick reset_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpa pulse_mid rst_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpb pulse reset_late pulse_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmpc pulse rst_top vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpd pulse reset_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmmup reset_mid reset_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
xmmcascode gate_m vss reset_mid vdd sg13_lv_pmos w=1u l=0.13u
xmmdown gate_m pulse low_rail vss sg13_lv_nmos w=1u l=0.13u
xmmclamp vss gate_m low_rail vss sg13_lv_nmos w=0.3u l=0.13u
* 123 fF against 256 fF moves low_rail by 0.3 vdd. gate_m follows to -0.38 V at
* fast_hot and to -0.2 V at slow_cold, where leakage is small anyway, and stays
* within vdd + 0.1 V of top_m (0.74 V at most)
xckick_rail low_rail kick cap_cmim w=9u l=9u
xchold_rail low_rail vss cap_cmim w=13u l=13u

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

* boot_gate discharge, cascoded
* cascode is precharged to vdd in track, so the cascode device sees boot_gate - vdd
xmcascode boot_gate vdd cascode vss sg13_lv_nmos w=2u l=0.13u
xmcascode_on cascode hold_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmoff cascode hold_late vss vss sg13_lv_nmos w=0.3u l=0.26u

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
