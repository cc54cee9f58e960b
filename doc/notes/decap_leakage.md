# Decap: gate leakage in the analog power

The decap cell is a thin-oxide NMOS gate of 800 um² (about 10 pF) across VDD. Its gate current adds to the analog power at every corner. convert's analog power (VDD, VREF and VRST over steady conversion) moved from 8.07 to 8.50 uW at typ, from 8.82 to 10.51 uW at fast_cold and from 11.73 to 17.42 uW at fast_hot, against the same runs without the decap (sign-off run in a fresh clone of commit bffb81b, 2026-12-22, and the earlier runs with identical decks otherwise). The power row, held at typ, is still met at 58.3 uW.

The leakage grows with the supply and the temperature, so at fast_hot the decap draws about a third of the analog power. A thick-oxide gate or a MIM capacitor would not leak, at about three times and six times the area of the thin-oxide gate for the same capacitance. The choice is left to the drawing of the supply and its decoupling, and the figures above stand until then.
