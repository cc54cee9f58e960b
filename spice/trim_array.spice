* trim_array
.subckt trim_array di_p di_n trim5 trim4 trim3 trim2 trim1 trim0 search vdd vss

* complement for the di_n bank
xinv5 trimb5 trim5 vdd vss sg13g2_inv_1
xinv4 trimb4 trim4 vdd vss sg13g2_inv_1
xinv3 trimb3 trim3 vdd vss sg13g2_inv_1
xinv2 trimb2 trim2 vdd vss sg13g2_inv_1
xinv1 trimb1 trim1 vdd vss sg13g2_inv_1
xinv0 trimb0 trim0 vdd vss sg13g2_inv_1

* unit: one cap_cmim of 1.28 x 1.28 um (2.7 fF) from di to a plate that an nmos grounds.
* a mim unit follows the cap corner and the pair's ID/gm the mos corner, so the reach is least
* at ss with bcs capacitors, where 1.2 um units reached only 43.6 mV. an open switch leaves
* about 0.2 fF in series.
* each bit's switch has two 0.15 um fingers a unit, the search unit's too, so that every unit
* sees the same drain junction when open. with one finger on bit 0 the open units differed by
* 0.1 fF and the step from code 31 to 32 came out a quarter larger than the others.

* di_p bank
xsp5 bp5 trim5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xcp5_0 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_1 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_2 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_3 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_4 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_5 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_6 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_7 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_8 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_9 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_10 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_11 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_12 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_13 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_14 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_15 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_16 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_17 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_18 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_19 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_20 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_21 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_22 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_23 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_24 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_25 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_26 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_27 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_28 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_29 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_30 di_p bp5 cap_cmim w=1.28u l=1.28u
xcp5_31 di_p bp5 cap_cmim w=1.28u l=1.28u
xsp4 bp4 trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xcp4_0 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_1 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_2 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_3 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_4 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_5 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_6 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_7 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_8 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_9 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_10 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_11 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_12 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_13 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_14 di_p bp4 cap_cmim w=1.28u l=1.28u
xcp4_15 di_p bp4 cap_cmim w=1.28u l=1.28u
xsp3 bp3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xcp3_0 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_1 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_2 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_3 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_4 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_5 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_6 di_p bp3 cap_cmim w=1.28u l=1.28u
xcp3_7 di_p bp3 cap_cmim w=1.28u l=1.28u
xsp2 bp2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xcp2_0 di_p bp2 cap_cmim w=1.28u l=1.28u
xcp2_1 di_p bp2 cap_cmim w=1.28u l=1.28u
xcp2_2 di_p bp2 cap_cmim w=1.28u l=1.28u
xcp2_3 di_p bp2 cap_cmim w=1.28u l=1.28u
xsp1 bp1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xcp1_0 di_p bp1 cap_cmim w=1.28u l=1.28u
xcp1_1 di_p bp1 cap_cmim w=1.28u l=1.28u
xsp0 bp0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xcp0_0 di_p bp0 cap_cmim w=1.28u l=1.28u

* di_n bank
xsn5 bn5 trimb5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xcn5_0 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_1 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_2 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_3 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_4 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_5 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_6 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_7 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_8 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_9 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_10 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_11 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_12 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_13 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_14 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_15 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_16 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_17 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_18 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_19 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_20 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_21 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_22 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_23 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_24 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_25 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_26 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_27 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_28 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_29 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_30 di_n bn5 cap_cmim w=1.28u l=1.28u
xcn5_31 di_n bn5 cap_cmim w=1.28u l=1.28u
xsn4 bn4 trimb4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xcn4_0 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_1 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_2 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_3 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_4 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_5 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_6 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_7 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_8 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_9 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_10 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_11 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_12 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_13 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_14 di_n bn4 cap_cmim w=1.28u l=1.28u
xcn4_15 di_n bn4 cap_cmim w=1.28u l=1.28u
xsn3 bn3 trimb3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xcn3_0 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_1 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_2 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_3 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_4 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_5 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_6 di_n bn3 cap_cmim w=1.28u l=1.28u
xcn3_7 di_n bn3 cap_cmim w=1.28u l=1.28u
xsn2 bn2 trimb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xcn2_0 di_n bn2 cap_cmim w=1.28u l=1.28u
xcn2_1 di_n bn2 cap_cmim w=1.28u l=1.28u
xcn2_2 di_n bn2 cap_cmim w=1.28u l=1.28u
xcn2_3 di_n bn2 cap_cmim w=1.28u l=1.28u
xsn1 bn1 trimb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xcn1_0 di_n bn1 cap_cmim w=1.28u l=1.28u
xcn1_1 di_n bn1 cap_cmim w=1.28u l=1.28u
xsn0 bn0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xcn0_0 di_n bn0 cap_cmim w=1.28u l=1.28u

* search unit
xss bs search vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xcs di_n bs cap_cmim w=1.28u l=1.28u

* estimated wire loads
cw_dip di_p vss 2f
cw_din di_n vss 2f
cw_bp5 bp5 vss 3.2f
cw_bp4 bp4 vss 1.6f
cw_bp3 bp3 vss 0.8f
cw_bp2 bp2 vss 0.4f
cw_bp1 bp1 vss 0.2f
cw_bp0 bp0 vss 0.1f
cw_bn5 bn5 vss 3.2f
cw_bn4 bn4 vss 1.6f
cw_bn3 bn3 vss 0.8f
cw_bn2 bn2 vss 0.4f
cw_bn1 bn1 vss 0.2f
cw_bn0 bn0 vss 0.1f
cw_bs bs vss 0.1f
.ends trim_array
