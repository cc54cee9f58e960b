* calibration_view
.subckt calibration_view top_mp top_lp top_mn top_ln rst_top up_bar_p down_p up_bar_n down_n vref vrstp vrstn vdd vss

* dac with its top-plate resets
xarray top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 rst_top vrstp vrstn vdd vss dac_array

* bottom plates held by the drivers' output devices, whose gates the drivers leave static while
* the comparator calibrates or probes, so the driver logic and the samplers are left out. the
* sampling units stay grounded, as their drivers' bit is tied low, and so do the lsb plates, which
* the logic clears one edge before it resets the top plates.
xhpp10 botp10 vdd vref vdd sg13_lv_pmos w=2u l=0.13u $ as the driver's output pmos
xhnp10 botp10 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u $ as the driver's output nmos
xhpp9 botp9 up_bar_p vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp9 botp9 down_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp8 botp8 up_bar_p vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp8 botp8 down_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp7 botp7 up_bar_p vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp7 botp7 down_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp6 botp6 up_bar_p vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp6 botp6 down_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp5 botp5 up_bar_p vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp5 botp5 down_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp4 botp4 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp4 botp4 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp3 botp3 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp3 botp3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp2 botp2 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp2 botp2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp1 botp1 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp1 botp1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpp0 botp0 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnp0 botp0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn10 botn10 vdd vref vdd sg13_lv_pmos w=2u l=0.13u $ as the driver's output pmos
xhnn10 botn10 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u $ as the driver's output nmos
xhpn9 botn9 up_bar_n vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn9 botn9 down_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn8 botn8 up_bar_n vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn8 botn8 down_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn7 botn7 up_bar_n vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn7 botn7 down_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn6 botn6 up_bar_n vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn6 botn6 down_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn5 botn5 up_bar_n vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn5 botn5 down_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn4 botn4 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn4 botn4 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn3 botn3 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn3 botn3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn2 botn2 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn2 botn2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn1 botn1 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn1 botn1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xhpn0 botn0 vdd vref vdd sg13_lv_pmos w=2u l=0.13u
xhnn0 botn0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends calibration_view
