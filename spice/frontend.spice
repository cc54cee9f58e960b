* frontend
.subckt frontend vinp vinn top_mp top_lp top_mn top_ln track rst_top bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0 bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 vref vrstp vrstn vdd vss

* p side sampler, drive enable and drivers
xsp vinp botp10 botp9 botp8 botp7 botp6 botp5 track vdd vss sampler
xep track enable_p disable_p vdd vss drive_enable
xdp9 bitp9 enable_p disable_p botp9 vref vdd vss driver
xdp8 bitp8 enable_p disable_p botp8 vref vdd vss driver
xdp7 bitp7 enable_p disable_p botp7 vref vdd vss driver
xdp6 bitp6 enable_p disable_p botp6 vref vdd vss driver
xdp5 bitp5 enable_p disable_p botp5 vref vdd vss driver
xdp4 bitp4 enable_p botp4 vref vdd vss driver_lsb
xdp3 bitp3 enable_p botp3 vref vdd vss driver_lsb
xdp2 bitp2 enable_p botp2 vref vdd vss driver_lsb
xdp1 bitp1 enable_p botp1 vref vdd vss driver_lsb
xdp0 bitp0 enable_p botp0 vref vdd vss driver_lsb
xdps vss enable_p disable_p botp10 vref vdd vss driver

* n side sampler, drive enable and drivers
xsn vinn botn10 botn9 botn8 botn7 botn6 botn5 track vdd vss sampler
xen track enable_n disable_n vdd vss drive_enable
xdn9 bitn9 enable_n disable_n botn9 vref vdd vss driver
xdn8 bitn8 enable_n disable_n botn8 vref vdd vss driver
xdn7 bitn7 enable_n disable_n botn7 vref vdd vss driver
xdn6 bitn6 enable_n disable_n botn6 vref vdd vss driver
xdn5 bitn5 enable_n disable_n botn5 vref vdd vss driver
xdn4 bitn4 enable_n botn4 vref vdd vss driver_lsb
xdn3 bitn3 enable_n botn3 vref vdd vss driver_lsb
xdn2 bitn2 enable_n botn2 vref vdd vss driver_lsb
xdn1 bitn1 enable_n botn1 vref vdd vss driver_lsb
xdn0 bitn0 enable_n botn0 vref vdd vss driver_lsb
xdns vss enable_n disable_n botn10 vref vdd vss driver

* dac with its top-plate resets
xarray top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 rst_top vrstp vrstn vdd vss dac_array

* estimated wire loads
cw_enp enable_p vss 5f $ enable to eleven drivers, 30 um
cw_disp disable_p vss 4f $ disable to six drivers, 25 um
cw_enn enable_n vss 5f $ enable to eleven drivers, 30 um
cw_disn disable_n vss 4f $ disable to six drivers, 25 um
cw_track track vss 20f $ track to both samplers and both drive enables, 130 um
.ends frontend
