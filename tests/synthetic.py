import numpy as np

PERIOD = 125e-9
VDD = 1.2


def add_conversions(columns, starts, inputs, outputs):
    """DONE, DOUT and the input sources of conversions starting at `starts`, each held from cycle 13."""
    time = columns["time"]
    done = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    inps, inns = np.full_like(time, 0.45), np.full_like(time, 0.45)
    for begin, differential, output in zip(starts, inputs, outputs):
        window = (time >= begin - 8 * PERIOD) & (time < begin + 8 * PERIOD)
        inps[window], inns[window] = 0.45 + differential / 2, 0.45 - differential / 2
        done[(time >= begin + 13 * PERIOD) & (time < begin + 14 * PERIOD)] = VDD
        held = (time >= begin + 13 * PERIOD) & (time < begin + 29 * PERIOD)
        for bit in range(10):
            bits[9 - bit, held] = VDD * ((output >> bit) & 1)
    columns["done"], columns["inps"], columns["inns"] = done, inps, inns
    for bit in range(10):
        columns[f"dout{9 - bit}"] = bits[bit]
