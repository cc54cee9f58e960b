# DAC: top-plate metal coupling across the bridge

The first drawing carried each top plate on a topmetal1 strip as wide as the kit's cmim top-plate patch (6.3 um), 2.5 um from the strip of the next column. The extraction (`signoff extract signoff/cdac.toml cdac`) then gave 11.4 fF between top_lp and top_mp, which is in parallel with the 68 fF bridge, and 0.8 fF from top_mp to the bit 4 bottom plates. The first alone moves the LSB array weight by about 5 LSB, and it does not follow the MIM corner, so no bridge size can hold it over the capacitor corners. The second adds 0.37 LSB to bit 4.

Each unit now has one column of vias under a 1.8 um strip, so the strips are 7 um apart. Grounded topmetal1 lines run between the L and M columns, over the M column ends under the L bus, and between the two sides, tied down through topvia1 to 1.2 um metal5 shield strips. Grounded metal4 lies under the bridge plate, over the bit tracks that pass beneath it. The extraction now gives 0.34 fF from top_lp to top_mp, no coupling between the two sides' top plates, and at most 0.06 fF from any bottom plate to the other array's top plate (0.03 LSB).

The M bus also sat 0.34 um from the bit 9 plates of row 0 and gave bit 9 0.34 fF more than its share, 0.14 LSB at the mid-scale step of the cdac_bridge bench (typ). It now keeps 1 um more, and every MSB unit couples 0.395 to 0.417 fF to its own top plate, the LSB units 0.363 to 0.409 fF.
