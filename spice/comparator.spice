* comparator
.subckt comparator inp inn clkb outp outn di_p di_n vdd vss

* tail
* 1.5/0.5 um stays in triode and limits the current: 19 uA a side at slow_hot, 55 uA at fast_cold,
* so the pair sits at 1.2 to 3.5 uA/um in moderate inversion and ID/gm spans 48 to 86 mV
xtail tail reset vdd vdd sg13_lv_pmos w=1.5u l=0.5u

* input pair
* 16/0.2 um: gm/ID 20 at 1.3 uA/um (gmid_pmos_slow_cold, L 0.2) and sigma(Vt) 1.2 mV. the bulk is on
* the common source to avoid body effect between the two devices.
xinp di_p inp tail tail sg13_lv_pmos w=16u l=0.2u ng=8
xinn di_n inn tail tail sg13_lv_pmos w=16u l=0.2u ng=8

* integration capacitors
* pmos gate capacitors from di to vdd, 4.5/1 um (about 50 fF). they lose their channel once di nears
* vdd - |Vt|, so less of them is left at low supply and high threshold, where the pair's ID/gm is
* lowest. this raises the trim range at slow_cold against fast_hot and holds the spread near 1.5.
xcip vdd di_p vdd vdd sg13_lv_pmos w=4.5u l=1u
xcin vdd di_n vdd vdd sg13_lv_pmos w=4.5u l=1u

* regenerative pair
* minimum length for regeneration speed (8.3 ns at 0.18 mV and slow_hot in comparator_delay)
xlp lat_p lat_n di_p vdd sg13_lv_pmos w=2u l=0.13u
xln lat_n lat_p di_n vdd sg13_lv_pmos w=2u l=0.13u
xnp lat_p lat_n vss vss sg13_lv_nmos w=1u l=0.13u
xnn lat_n lat_p vss vss sg13_lv_nmos w=1u l=0.13u

* reset
* small, so that their drain junctions add little to the di and lat nodes. they still clear them
* well within the 62 ns reset half cycle.
xrdp di_p reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdn di_n reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xrlp lat_p reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xrln lat_n reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* output latch
* lat_n rises when v(inp) > v(inn). inverters isolate the lat nodes from the latch, whose input
* capacitance depends on its state and otherwise makes each decision lean against the last one.
* set_n and reset_n go to the lower nmos of each nand. on the upper input they left the stack node
* floating when the latch flipped, and charge injection took it 0.2 V below vss (1.53 V vds at fast_cold).
xinvs set_n lat_n vdd vss sg13g2_inv_1
xinvr reset_n lat_p vdd vss sg13g2_inv_1
xsrp outp outn set_n vdd vss sg13g2_nand2_1
xsrn outn outp reset_n vdd vss sg13g2_nand2_1

* early reset
* once either inverter has switched, stop holds the comparator in reset until clkb rises. otherwise
* the tail lifts the common source to vdd for the rest of the phase, and an input below ground near
* full scale puts 1.6 V across its pmos. in each nand the input that turns off last is on the upper
* nmos, for the same reason as in the output latch. minimum cells, since each drives two or three gates.
xclkbn clkb_n clkb vdd vss sg13g2_inv_1
xstop stop stop_n set_n reset_n vdd vss sg13g2_nand3_1
xstopn stop_n stop clkb_n vdd vss sg13g2_nand2_1

* reset driver
* two fingers pull the tail gate down as fast as the or2_1 did before, so evaluation starts as before
xreset reset clkb_n stop_n vdd vss sg13g2_nand2_2

* estimated wire loads
cw_tail tail vss 2f
cw_dip di_p vss 1.5f
cw_din di_n vss 1.5f
cw_latp lat_p vss 1f
cw_latn lat_n vss 1f
.ends comparator
