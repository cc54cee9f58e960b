#!/usr/bin/env python3
"""Sweep sg13_lv nmos switch on-resistance into sizing/switch_ron.csv."""

from switch_sweep import CORNERS, run_deck, write_csv

INPUTS = (0.0, 0.3, 0.6, 0.9)

rows = []
for corner in CORNERS:
    points = run_deck("switch_ron.spice", corner)
    for width, column in ((1, 2), (4, 3)):
        for gate in sorted({round(point[1], 3) for point in points}):
            ron = {round(point[0], 3): point[column] for point in points if round(point[1], 3) == gate}
            rows.append([corner, width, 0.13, gate] + [round(ron[vin]) for vin in INPUTS])

write_csv("switch_ron.csv", "switch_ron.py",
          ["corner", "w_um", "l_um", "vgs_v"] + [f"ron_ohm_vin_{vin}" for vin in INPUTS], rows)
