#!/usr/bin/env python3
"""Sweep the top_m reset switch's leakage into sizing/switch_leak.csv."""

from switch_sweep import CORNERS, run_deck, write_csv

GATES = (0.0, -0.1, -0.2, -0.3)

rows = []
for corner in CORNERS:
    points = run_deck("switch_leak.spice", corner)
    tops = [round(point[0], 3) + 0.0 for point in points]
    for index, gate in enumerate(GATES):
        rows.append([corner, 1, 0.13, gate] + [f"{-point[index + 1] * 1e9:.3g}" for point in points])

write_csv("switch_leak.csv", "switch_leak.py",
          ["corner", "w_um", "l_um", "gate_v"] + [f"leak_na_top_{top}" for top in tops], rows)
