* top_reset
.subckt top_reset top_m top_l rst_top vrst vdd vss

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
* 25 ns time constant. the lsb plates drop one cycle before the switch closes, while top_l
* floats, so it only removes the tens of mV that top_l is left from vrst; it carries no
* input current.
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
* at 0 V; kick then pushes low_rail and gate_m about 0.2 vdd below ground. clamp has
* its gate on gate_m, so it stays off below ground and nothing recharges low_rail.
xmr3p reset_late reset_gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3n reset_late reset_gate vss vss sg13_lv_nmos w=0.15u l=0.13u
xmcr3 vss reset_late vss vss sg13_lv_nmos w=1u l=1u
xmr4p kick reset_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr4n kick reset_late vss vss sg13_lv_nmos w=0.3u l=0.13u
* the device on rst_top sits on the output side: on the vdd side its drain floats when rst_top
* rises and is kicked 0.2 V above vdd
xmpb pulse_mid reset_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpa pulse rst_top pulse_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xmpc pulse rst_top vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpd pulse reset_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate_m rises only once kick has lifted low_rail back to ground, since gate_m at vdd over a
* low_rail still at -0.35 V puts 1.46 V across the down and clamp devices (typ). it falls with
* rst_top, as early as before
xmuk m_up_bar kick vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmur m_up_bar rst_top vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnk m_up_bar kick m_up_mid vss sg13_lv_nmos w=0.3u l=0.13u
xmnr m_up_mid rst_top vss vss sg13_lv_nmos w=0.3u l=0.13u
xmmup reset_mid m_up_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
xmmcascode gate_m vss reset_mid vdd sg13_lv_pmos w=1u l=0.13u
xmmdown gate_m pulse low_rail vss sg13_lv_nmos w=1u l=0.13u
xmmclamp vss gate_m low_rail vss sg13_lv_nmos w=0.3u l=0.13u
* 74 fF against 256 fF moves low_rail by 0.2 vdd. more would hold gate_m further from
* top_m than vdd + 0.1 V, because top_m overshoots to about 0.95 V when the plates of
* a lower bit rise before those of the bit above fall (9 x 9 um gave 1.32 V at slow_hot)
xckick_rail low_rail kick cap_cmim w=7u l=7u
xchold_rail low_rail vss cap_cmim w=13u l=13u
.ends top_reset
