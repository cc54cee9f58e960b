"""Sources of the stress deck that stand in for the logic: the plate and control sequence of two conversions."""

import sys

BITS = 10
LSB_MASK = 31
MASK = (1 << BITS) - 1
CYCLES = 16
CODES = (0, 1023)
PREVIOUS = 1023
# the last conversion is followed through its first two trials, where its top plates swing furthest
LAST_PHASES = 5
RAMP = "0.1n"


def plates(code, phase):
    """P and N bits of a conversion of `code` in one cycle, as the logic sets them with every decision ideal."""
    if phase <= 2:
        return 0, 0
    if phase <= 12:
        bit = 12 - phase
        trial = (code & ~((1 << (bit + 1)) - 1)) | (1 << bit)
        return trial, ~trial & MASK
    return code & ~LSB_MASK, ~code & MASK & ~LSB_MASK


def controls(phase):
    """track, rst_top, en_n and search in one cycle of a conversion."""
    return {
        "track": int(phase <= 2),
        "rst_top": int(phase <= 2 or phase >= 14),
        "en_n": int(not (3 <= phase <= 12 or phase == 14)),
        "search": int(phase == 14),
    }


def cycles(codes=CODES, previous=PREVIOUS):
    """Levels of every source from the cycle before the first conversion to the last cycle of the last."""
    levels = []
    p, n = plates(previous, 15)
    levels.append(dict(controls(15), **bits(p, n)))
    for number, code in enumerate(codes):
        for phase in range(LAST_PHASES if number == len(codes) - 1 else CYCLES):
            p, n = plates(code, phase)
            levels.append(dict(controls(phase), **bits(p, n)))
    return levels


def bits(p, n):
    levels = {}
    for bit in range(BITS):
        levels[f"p{bit}"] = (p >> bit) & 1
        levels[f"n{bit}"] = (n >> bit) & 1
    return levels


def pwl(levels, name):
    """A pwl source that steps at the rising edge that starts each cycle, edge 0 at `first`."""
    def level(value):
        return "{vdd}" if value else "0"

    points = [f"0 {level(levels[0][name])}"]
    for edge in range(1, len(levels)):
        before, after = levels[edge - 1][name], levels[edge][name]
        if before != after:
            at = f"first+{edge - 1}*period"
            points.append(f"{{{at}}} {level(before)} {{{at}+{RAMP}}} {level(after)}")
    return f"v{name}_source {name}_in 0 pwl({' '.join(points)})"


def source_lines():
    levels = cycles()
    names = ["track", "rst_top", "en_n", "search"]
    names += [f"{side}{bit}" for side in "pn" for bit in range(BITS - 1, -1, -1)]
    return [pwl(levels, name) for name in names]


if __name__ == "__main__":
    print("\n".join(source_lines()))
    sys.exit(0)
