# Flow: default internal power counted twice

The logic's power read 49.8 uW at typical, and an idle register (D, Q and RESET_B steady, clock running) read about 62 fJ a cycle where the kit flop's transistor netlist draws 19 fJ. OpenSTA applies an internal_power group that has no `when` on top of the conditional group that matches the state. The kit's sg13g2_dfrbpq_1 has such a group on its CLK pin beside six conditional ones, so every clock edge was charged twice.

In Liberty the unconditional group is the default for the states that no condition covers. flow/liberty.py now writes a copy of the typical Liberty in which each such group gets the `when` of the uncovered states, or is removed where the conditions cover every state. On the kit's file it gave 81 groups a `when` and removed 10. On sg13g2_dfrbpq_1 the CLK default keeps only "(!RESET_B * Q)" and the D default is removed, while sg13g2_lgcp_1's GATE default keeps "CLK". The power bench runs OpenSTA on one cell at a time with both files and ngspice on the kit's transistor netlists (0.0966 ns slew, 1 fF load):

| Case | Kit Liberty | Corrected copy | Transistors | Ratio |
|---|---|---|---|---|
| sg13g2_dfrbpq_1 idle, D = Q = 0 | 51.9 fJ | 20.9 fJ | 19.1 fJ | 1.09 |
| sg13g2_dfrbpq_1 idle, D = Q = 1 | 62.5 fJ | 31.5 fJ | 19.3 fJ | 1.63 |
| sg13g2_dfrbpq_1 toggling | 90.8 fJ | 58.6 fJ | 43.8 fJ | 1.34 |
| sg13g2_lgcp_1 disabled | 15.5 fJ | 15.5 fJ | 14.3 fJ | 1.08 |
| sg13g2_lgcp_1 enabled | 30.4 fJ | 30.4 fJ | 28.9 fJ | 1.05 |

These are from `signoff sim signoff/kawa_sar.toml power` on commit 7b6b787 (2026-12-23). For D = Q = 0 the kit figure is the matching CLK table (20.8 fJ) plus the default (31.0 fJ). The idle D = Q = 1 case keeps a ratio of 1.63 because the Liberty's own table for that state is twice the one for D = Q = 0, while the transistors draw the same in both. The row cell_power_ratio holds every ratio between 1 and 2. The transistor runs use chgtol=1e-17, because the cell's node charges are below the default chgtol of 10 fC and the energies then came out 1 to 5% low against runs at reltol=1e-6.
