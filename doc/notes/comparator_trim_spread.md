# Comparator: trim range spread across corners

The trim's input-referred gain follows the input pair's ID/gm. With a plain PMOS tail switch the pair runs in moderate inversion at a current set by the supply and the threshold, and ID/gm at the operating point went from 35 mV at slow_cold to 65 mV at fast_hot. The trim range from the trim testbench followed it, with a ratio of 1.63 to 1.77 between fast_hot and slow_cold for every pair and tail size that was tried, and with MIM integration capacitors added to bring the range down to about 50 mV the ratio was 1.70.

The integration capacitance on each di node is now a PMOS gate capacitor to vdd. It loses its channel once di rises past vdd - |Vt|, which happens earliest at low supply and high threshold, so there is less of it at the slow corners and more trim range where ID/gm is lowest. The ratio dropped to 1.48 (49.2 mV at slow_cold and 72.6 mV at fast_hot in the trim testbench), which leaves 2R/63 at 2.3 mV at fast_hot with at least 45 mV at every corner.
