"""Charge equations of the two split-capacitor DACs."""

import numpy as np

TOPS = ("top_mp", "top_lp", "top_mn", "top_ln")
BOTTOMS_P = tuple(f"botp{bit}" for bit in range(10, -1, -1))
BOTTOMS_N = tuple(f"botn{bit}" for bit in range(10, -1, -1))
BOTTOMS = BOTTOMS_P + BOTTOMS_N

# units on each bottom plate, sampling unit first, then bits 9 to 0
UNITS = (1, 16, 8, 4, 2, 1, 16, 8, 4, 2, 1)
MSB_PLATES = 6


class Dac:
    """Both sides' M and L nodes as a capacitance matrix against every bottom plate.

    top_top is the 4 x 4 Maxwell block of the top nodes (top_mp, top_lp, top_mn, top_ln),
    top_bottom the 4 x 22 block against the bottom plates (botp10..botp0, botn10..botn0),
    both in farads. Q = top_top @ v_top + top_bottom @ v_bottom + (nodes that never move).
    """

    def __init__(self, top_top, top_bottom, reference, reset_level):
        self.top_top = np.asarray(top_top, dtype=float)
        self.top_bottom = np.asarray(top_bottom, dtype=float)
        if self.top_top.shape != (4, 4) or self.top_bottom.shape != (4, len(BOTTOMS)):
            raise ValueError("a DAC needs a 4 x 4 and a 4 x 22 capacitance block")
        self.reference = reference
        self.reset_level = reset_level

        # vmp - vmn for given top charges and bottom voltages
        self.inverse = np.linalg.inv(self.top_top)
        self.difference_row = self.inverse[0] - self.inverse[2]
        self.bottom_weights = self.top_bottom.T @ self.difference_row

    @classmethod
    def nominal(cls, unit=68.4e-15, bridge=69.6e-15, parasitic_l=42e-15, parasitic_m=20e-15,
                reference=0.9, reset_level=0.3):
        """The drawn sizes with no mismatch, no coupling and lumped parasitics to ground."""
        top_top = np.zeros((4, 4))
        top_bottom = np.zeros((4, len(BOTTOMS)))
        for side, (m, l) in enumerate(((0, 1), (2, 3))):
            offset = side * len(BOTTOMS_P)
            for plate, count in enumerate(UNITS):
                node = m if plate < MSB_PLATES else l
                top_bottom[node, offset + plate] = -count * unit
            top_top[m, m] = 32 * unit + bridge + parasitic_m
            top_top[l, l] = 31 * unit + bridge + parasitic_l
            top_top[m, l] = top_top[l, m] = -bridge
        return cls(top_top, top_bottom, reference, reset_level)

    def sampled_bottoms(self, vinp, vinn):
        """Bottom voltages at the sampling instant: the input on the MSB plates and the sampling unit."""
        vinp = np.atleast_1d(np.asarray(vinp, dtype=float))
        vinn = np.atleast_1d(np.asarray(vinn, dtype=float))
        levels = np.zeros((vinp.size, len(BOTTOMS)))
        levels[:, :MSB_PLATES] = vinp[:, None]
        levels[:, len(BOTTOMS_P):len(BOTTOMS_P) + MSB_PLATES] = vinn[:, None]
        return levels

    def trial_bottoms(self, code):
        """Bottom voltages for a trial code: P carries the code, N its complement, sampling units at ground."""
        code = np.atleast_1d(np.asarray(code, dtype=np.int64))
        bits = (code[:, None] >> np.arange(9, -1, -1)) & 1
        levels = np.zeros((code.size, len(BOTTOMS)))
        levels[:, 1:len(BOTTOMS_P)] = self.reference * bits
        levels[:, len(BOTTOMS_P) + 1:] = self.reference * (1 - bits)
        return levels

    def charge(self, bottoms):
        """Charge on the four top nodes with them at the reset level."""
        tops = np.full(4, self.reset_level)
        return (self.top_top @ tops)[None, :] + bottoms @ self.top_bottom.T

    def top_voltages(self, charge, bottoms):
        """Floating top nodes: solve top_top @ v = Q - top_bottom @ v_bottom."""
        return (charge - bottoms @ self.top_bottom.T) @ self.inverse.T

    def difference(self, charge, code):
        """vmp - vmn with the trial code on the bottom plates."""
        return charge @ self.difference_row - self.trial_bottoms(code) @ self.bottom_weights

    def node_capacitance(self):
        """Total capacitance of each top node, for kT/C."""
        return np.diag(self.top_top).copy()
