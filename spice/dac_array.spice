* dac_array
.subckt dac_array top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 rst_top vrstp vrstn vdd vss

* top-plate resets
xrp top_mp top_lp rst_top vrstp vdd vss top_reset
xrn top_mn top_ln rst_top vrstn vdd vss top_reset

* dac
xdac top_mp top_lp top_mn top_ln botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss cdac

* estimated wire loads
cw_mp top_mp vss 10f $ top_mp to comparator, 60 um of metal2 at 0.15 fF/um
cw_bp0 botp0 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp1 botp1 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp2 botp2 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp3 botp3 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp4 botp4 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp5 botp5 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp6 botp6 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp7 botp7 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp8 botp8 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp9 botp9 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bp10 botp10 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_mn top_mn vss 10f $ top_mn to comparator, 60 um of metal2 at 0.15 fF/um
cw_bn0 botn0 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn1 botn1 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn2 botn2 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn3 botn3 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn4 botn4 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn5 botn5 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn6 botn6 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn7 botn7 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn8 botn8 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn9 botn9 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_bn10 botn10 vss 3f $ driver to bottom-plate bus, 20 um of metal2
cw_rst rst_top vss 10f $ rst_top to both top-plate resets, 60 um
.ends dac_array
