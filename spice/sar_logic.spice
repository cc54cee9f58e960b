* sar logic
.subckt sar_logic clk rst_n cmp track rst_top en_n
+ bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ trim5 trim4 trim3 trim2 trim1 trim0 search ready done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss

* inputs at mid-supply
asense [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [d_clk d_rst_n d_cmp] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* verilated rtl, outputs in port order
* the delay stands for the clock-to-output time of the synthesised flops
alogic [d_clk d_rst_n d_cmp]
+ [d_track d_rst_top d_en_n
+  d_bitp9 d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+  d_bitn9 d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0
+  d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_ready d_done
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ verilated
.model verilated d_cosim simulation="$ROOT/build/sar_logic_cosim.so" delay=100p

* outputs
adrive [d_track d_rst_top d_en_n
+  d_bitp9 d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+  d_bitn9 d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0
+  d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_ready d_done
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [%vd(track vss) %vd(rst_top vss) %vd(en_n vss)
+  %vd(bitp9 vss) %vd(bitp8 vss) %vd(bitp7 vss) %vd(bitp6 vss) %vd(bitp5 vss)
+  %vd(bitp4 vss) %vd(bitp3 vss) %vd(bitp2 vss) %vd(bitp1 vss) %vd(bitp0 vss)
+  %vd(bitn9 vss) %vd(bitn8 vss) %vd(bitn7 vss) %vd(bitn6 vss) %vd(bitn5 vss)
+  %vd(bitn4 vss) %vd(bitn3 vss) %vd(bitn2 vss) %vd(bitn1 vss) %vd(bitn0 vss)
+  %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+  %vd(search vss) %vd(ready vss) %vd(done vss)
+  %vd(dout9 vss) %vd(dout8 vss) %vd(dout7 vss) %vd(dout6 vss) %vd(dout5 vss)
+  %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss) %vd(dout0 vss)]
+ drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.ends
