"""The converter: sampling with kT/C, successive approximation, comparator offset and noise."""

import numpy as np

from .dac import Dac

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
TRIM_CODES = 64


def ideal_code(differential, reference):
    """floor(511.5 + 512 Vd / VREF), clipped to 0..1023."""
    code = np.floor(511.5 + 512 * np.asarray(differential, dtype=float) / reference)
    return np.clip(code, 0, CODES - 1).astype(np.int64)


def code_centre(code, reference):
    return reference * (np.asarray(code, dtype=float) - 511) / 512


class Comparator:
    """Input-referred offset before trim, trim levels and rms noise of one comparator."""

    def __init__(self, raw_offset, trim_offsets=None, noise=0.0):
        self.raw_offset = raw_offset
        self.trim_offsets = None if trim_offsets is None else np.asarray(trim_offsets, dtype=float)
        self.noise = noise

    @classmethod
    def linear(cls, raw_offset, step, noise=0.0):
        """Trim levels evenly spaced by step about the balanced banks (code 31.5)."""
        return cls(raw_offset, raw_offset + (np.arange(TRIM_CODES) - 31.5) * step, noise)

    def offset_at(self, trim=None, search=False):
        """Offset with a trim code applied; the search unit on di_n stands for half a code less."""
        if trim is None or self.trim_offsets is None:
            return self.residual_offset
        offset = self.trim_offsets[trim]
        if search:
            step = self.trim_offsets[1] - self.trim_offsets[0]
            offset = offset - step / 2
        return float(offset)

    def tracked_code(self):
        """The code that tracking holds: the level nearest zero offset."""
        if self.trim_offsets is None:
            return None
        return int(np.argmin(np.abs(self.trim_offsets)))

    @property
    def residual_offset(self):
        if self.trim_offsets is None:
            return self.raw_offset
        return float(self.trim_offsets[self.tracked_code()])


class Converter:
    """One side pair of DACs and one comparator. A decision is 1 when vmp - vmn + offset + noise > 0,
    which clears the bit under trial."""

    def __init__(self, dac, comparator, temperature=27.0, common_mode=0.45, seed=1):
        self.dac = dac
        self.comparator = comparator
        self.kelvin = temperature + 273.15
        self.common_mode = common_mode
        self.random = np.random.default_rng(seed)

    @classmethod
    def ideal(cls, reference=0.9, reset_level=0.3, offset=0.0, noise=0.0, trim_step=None, seed=1):
        """Drawn capacitor sizes with no mismatch; with trim_step, a comparator that the trim can null."""
        if trim_step is None:
            comparator = Comparator(offset, noise=noise)
        else:
            comparator = Comparator.linear(offset, trim_step, noise)
        return cls(Dac.nominal(reference=reference, reset_level=reset_level), comparator, seed=seed)

    @property
    def reference(self):
        return self.dac.reference

    def sample(self, vinp, vinn, thermal=True):
        """Top-node charges at the sampling instant, with kT/C on each node when thermal is set."""
        charge = self.dac.charge(self.dac.sampled_bottoms(vinp, vinn))
        if thermal:
            sigma = np.sqrt(BOLTZMANN * self.kelvin * self.dac.node_capacitance())
            charge = charge + self.random.normal(size=charge.shape) * sigma
        return charge

    def decide(self, charge, code, noisy=True, trim=None, search=False):
        """Decision on the trial code, with the tracked trim unless a trim code is given."""
        level = self.dac.difference(charge, code) + self.comparator.offset_at(trim, search)
        return self._resolve(level, noisy)

    def decide_reset(self, trim=None, search=False, noisy=True):
        """Decision with both top plates at the reset level, as in the trim search and the probe."""
        return bool(self._resolve(np.array([self.comparator.offset_at(trim, search)]), noisy)[0])

    def _resolve(self, level, noisy):
        if noisy and self.comparator.noise > 0:
            level = level + self.random.normal(size=level.shape) * self.comparator.noise
        return level > 0

    def convert_charge(self, charge, noisy=True):
        code = np.zeros(charge.shape[0], dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            code = np.where(self.decide(charge, trial, noisy), code, trial)
        return code

    def convert(self, differential, noisy=True):
        """Codes of differential inputs about the common mode."""
        differential = np.atleast_1d(np.asarray(differential, dtype=float))
        vinp = self.common_mode + differential / 2
        vinn = self.common_mode - differential / 2
        return self.convert_charge(self.sample(vinp, vinn, thermal=noisy), noisy)
