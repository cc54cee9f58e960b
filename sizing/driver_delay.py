#!/usr/bin/env python3
"""Time the driver into 1, 4 and 16 dac units at every corner into sizing/driver_delay.csv."""

from switch_sweep import CORNERS, run_deck, write_csv

rows = []
for corner in CORNERS:
    for units, delay_up, settle_up, delay_down, settle_down in run_deck(
            "driver_delay.spice", corner, includes=["spice/driver.spice"]):
        rows.append([corner, int(units), round(units * 0.0684, 3),
                     round(delay_up, 3), round(settle_up, 2), round(delay_down, 3), round(settle_down, 2)])

write_csv("driver_delay.csv", "driver_delay.py",
          ["corner", "units", "load_pf", "delay_up_ns", "settle_up_ns", "delay_down_ns", "settle_down_ns"], rows)
