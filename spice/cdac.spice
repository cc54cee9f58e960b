* cdac
.subckt cdac top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss

* unit 6.7 x 6.7 um: 68.4 fF, sigma 0.15% from 1%/sqrt(um2)
.param unit_side=6.7u

* bridge (31 Cu + CpL)/31, drawn at this size by layout/cdac.py. CpL comes from the
* extracted layout (signoff extract signoff/cdac.toml cdac): 41.1 fF of top_lp wiring
* (33.9 fF to vss, 7.1 fF to substrate) plus about 1 fF of the cascoded top_l reset, and
* top_lp couples 0.35 fF to top_mp beside the bridge. 6.77 um from these figures read
* +0.07 LSB on the cdac_bridge bench at typ, so the side was set 10 nm smaller: 69.6 fF.
.param bridge_side=6.76u

* p side msb array on top_mp, bridge bottom plate on top_mp
xcp9_0 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_1 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_2 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_3 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_4 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_5 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_6 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_7 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_8 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_9 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_10 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_11 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_12 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_13 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_14 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp9_15 top_mp botp9 cap_cmim w={unit_side} l={unit_side}
xcp8_0 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_1 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_2 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_3 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_4 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_5 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_6 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp8_7 top_mp botp8 cap_cmim w={unit_side} l={unit_side}
xcp7_0 top_mp botp7 cap_cmim w={unit_side} l={unit_side}
xcp7_1 top_mp botp7 cap_cmim w={unit_side} l={unit_side}
xcp7_2 top_mp botp7 cap_cmim w={unit_side} l={unit_side}
xcp7_3 top_mp botp7 cap_cmim w={unit_side} l={unit_side}
xcp6_0 top_mp botp6 cap_cmim w={unit_side} l={unit_side}
xcp6_1 top_mp botp6 cap_cmim w={unit_side} l={unit_side}
xcp5_0 top_mp botp5 cap_cmim w={unit_side} l={unit_side}
xcps top_mp botp10 cap_cmim w={unit_side} l={unit_side}
xbp top_lp top_mp cap_cmim w={bridge_side} l={bridge_side}

* p side lsb array on top_lp
xcp4_0 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_1 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_2 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_3 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_4 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_5 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_6 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_7 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_8 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_9 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_10 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_11 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_12 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_13 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_14 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp4_15 top_lp botp4 cap_cmim w={unit_side} l={unit_side}
xcp3_0 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_1 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_2 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_3 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_4 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_5 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_6 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp3_7 top_lp botp3 cap_cmim w={unit_side} l={unit_side}
xcp2_0 top_lp botp2 cap_cmim w={unit_side} l={unit_side}
xcp2_1 top_lp botp2 cap_cmim w={unit_side} l={unit_side}
xcp2_2 top_lp botp2 cap_cmim w={unit_side} l={unit_side}
xcp2_3 top_lp botp2 cap_cmim w={unit_side} l={unit_side}
xcp1_0 top_lp botp1 cap_cmim w={unit_side} l={unit_side}
xcp1_1 top_lp botp1 cap_cmim w={unit_side} l={unit_side}
xcp0_0 top_lp botp0 cap_cmim w={unit_side} l={unit_side}

* n side msb array on top_mn, bridge bottom plate on top_mn
xcn9_0 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_1 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_2 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_3 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_4 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_5 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_6 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_7 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_8 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_9 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_10 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_11 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_12 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_13 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_14 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn9_15 top_mn botn9 cap_cmim w={unit_side} l={unit_side}
xcn8_0 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_1 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_2 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_3 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_4 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_5 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_6 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn8_7 top_mn botn8 cap_cmim w={unit_side} l={unit_side}
xcn7_0 top_mn botn7 cap_cmim w={unit_side} l={unit_side}
xcn7_1 top_mn botn7 cap_cmim w={unit_side} l={unit_side}
xcn7_2 top_mn botn7 cap_cmim w={unit_side} l={unit_side}
xcn7_3 top_mn botn7 cap_cmim w={unit_side} l={unit_side}
xcn6_0 top_mn botn6 cap_cmim w={unit_side} l={unit_side}
xcn6_1 top_mn botn6 cap_cmim w={unit_side} l={unit_side}
xcn5_0 top_mn botn5 cap_cmim w={unit_side} l={unit_side}
xcns top_mn botn10 cap_cmim w={unit_side} l={unit_side}
xbn top_ln top_mn cap_cmim w={bridge_side} l={bridge_side}

* n side lsb array on top_ln
xcn4_0 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_1 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_2 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_3 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_4 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_5 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_6 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_7 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_8 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_9 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_10 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_11 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_12 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_13 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_14 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn4_15 top_ln botn4 cap_cmim w={unit_side} l={unit_side}
xcn3_0 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_1 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_2 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_3 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_4 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_5 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_6 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn3_7 top_ln botn3 cap_cmim w={unit_side} l={unit_side}
xcn2_0 top_ln botn2 cap_cmim w={unit_side} l={unit_side}
xcn2_1 top_ln botn2 cap_cmim w={unit_side} l={unit_side}
xcn2_2 top_ln botn2 cap_cmim w={unit_side} l={unit_side}
xcn2_3 top_ln botn2 cap_cmim w={unit_side} l={unit_side}
xcn1_0 top_ln botn1 cap_cmim w={unit_side} l={unit_side}
xcn1_1 top_ln botn1 cap_cmim w={unit_side} l={unit_side}
xcn0_0 top_ln botn0 cap_cmim w={unit_side} l={unit_side}

* dummy ring around the 8 x 16 array of units and bridges
xd0 vss vss cap_cmim w={unit_side} l={unit_side}
xd1 vss vss cap_cmim w={unit_side} l={unit_side}
xd2 vss vss cap_cmim w={unit_side} l={unit_side}
xd3 vss vss cap_cmim w={unit_side} l={unit_side}
xd4 vss vss cap_cmim w={unit_side} l={unit_side}
xd5 vss vss cap_cmim w={unit_side} l={unit_side}
xd6 vss vss cap_cmim w={unit_side} l={unit_side}
xd7 vss vss cap_cmim w={unit_side} l={unit_side}
xd8 vss vss cap_cmim w={unit_side} l={unit_side}
xd9 vss vss cap_cmim w={unit_side} l={unit_side}
xd10 vss vss cap_cmim w={unit_side} l={unit_side}
xd11 vss vss cap_cmim w={unit_side} l={unit_side}
xd12 vss vss cap_cmim w={unit_side} l={unit_side}
xd13 vss vss cap_cmim w={unit_side} l={unit_side}
xd14 vss vss cap_cmim w={unit_side} l={unit_side}
xd15 vss vss cap_cmim w={unit_side} l={unit_side}
xd16 vss vss cap_cmim w={unit_side} l={unit_side}
xd17 vss vss cap_cmim w={unit_side} l={unit_side}
xd18 vss vss cap_cmim w={unit_side} l={unit_side}
xd19 vss vss cap_cmim w={unit_side} l={unit_side}
xd20 vss vss cap_cmim w={unit_side} l={unit_side}
xd21 vss vss cap_cmim w={unit_side} l={unit_side}
xd22 vss vss cap_cmim w={unit_side} l={unit_side}
xd23 vss vss cap_cmim w={unit_side} l={unit_side}
xd24 vss vss cap_cmim w={unit_side} l={unit_side}
xd25 vss vss cap_cmim w={unit_side} l={unit_side}
xd26 vss vss cap_cmim w={unit_side} l={unit_side}
xd27 vss vss cap_cmim w={unit_side} l={unit_side}
xd28 vss vss cap_cmim w={unit_side} l={unit_side}
xd29 vss vss cap_cmim w={unit_side} l={unit_side}
xd30 vss vss cap_cmim w={unit_side} l={unit_side}
xd31 vss vss cap_cmim w={unit_side} l={unit_side}
xd32 vss vss cap_cmim w={unit_side} l={unit_side}
xd33 vss vss cap_cmim w={unit_side} l={unit_side}
xd34 vss vss cap_cmim w={unit_side} l={unit_side}
xd35 vss vss cap_cmim w={unit_side} l={unit_side}
xd36 vss vss cap_cmim w={unit_side} l={unit_side}
xd37 vss vss cap_cmim w={unit_side} l={unit_side}
xd38 vss vss cap_cmim w={unit_side} l={unit_side}
xd39 vss vss cap_cmim w={unit_side} l={unit_side}
xd40 vss vss cap_cmim w={unit_side} l={unit_side}
xd41 vss vss cap_cmim w={unit_side} l={unit_side}
xd42 vss vss cap_cmim w={unit_side} l={unit_side}
xd43 vss vss cap_cmim w={unit_side} l={unit_side}
xd44 vss vss cap_cmim w={unit_side} l={unit_side}
xd45 vss vss cap_cmim w={unit_side} l={unit_side}
xd46 vss vss cap_cmim w={unit_side} l={unit_side}
xd47 vss vss cap_cmim w={unit_side} l={unit_side}
xd48 vss vss cap_cmim w={unit_side} l={unit_side}
xd49 vss vss cap_cmim w={unit_side} l={unit_side}
xd50 vss vss cap_cmim w={unit_side} l={unit_side}
xd51 vss vss cap_cmim w={unit_side} l={unit_side}
.ends cdac
