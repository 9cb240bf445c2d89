"""Nearest-constellation-point search over the square set of two sign-magnitude 10-bit words."""

import numpy as np

FULL_SCALE = 1023


def overlap(code_i, code_q):
    """LSBs carried by cells that have both bits set: shared units plus shared binary bits."""
    code_i, code_q = np.asarray(code_i), np.asarray(code_q)
    return 32 * np.minimum(code_i >> 5, code_q >> 5) + ((code_i & 31) & (code_q & 31))


class Constellation:
    """DAC output phasor for any code, from three full-scale calibration phasors.

    i_only, q_only and both are the outputs at code (1023, 0), (0, 1023) and (1023, 1023) with
    positive signs. A cell with both bits set carries a 50% wave, whose departure from the sum
    of its I and Q parts is the summation term, a complex ratio that turns with the signs.
    """

    def __init__(self, i_only, q_only, both):
        self.i_only = complex(i_only)
        self.q_only = complex(q_only)
        total = self.i_only + self.q_only
        if abs(total) == 0:
            raise ValueError("the calibration phasors cancel")
        self.summation = complex(both) / total - 1

    def output(self, code_i, code_q, sign_i=1, sign_q=1):
        """Output for magnitudes code_i, code_q (0 to 1023) and signs of +1 or -1."""
        i_part = sign_i * self.i_only
        q_part = sign_q * self.q_only
        shared = overlap(code_i, code_q)
        return (np.asarray(code_i) * i_part + np.asarray(code_q) * q_part
                + self.summation * shared * (i_part + q_part)) / FULL_SCALE

    def nearest(self, target):
        """Signed codes (code_i, code_q) whose output lies nearest the target, by exhaustive search."""
        codes = np.arange(FULL_SCALE + 1)
        grid_i, grid_q = np.meshgrid(codes, codes, indexing="ij")
        best = None
        for sign_i in (1, -1):
            for sign_q in (1, -1):
                error = np.abs(self.output(grid_i, grid_q, sign_i, sign_q) - target)
                index = np.unravel_index(np.argmin(error), error.shape)
                candidate = (float(error[index]), sign_i * int(codes[index[0]]), sign_q * int(codes[index[1]]))
                if best is None or candidate[0] < best[0]:
                    best = candidate
        return best[1], best[2]


# MODEL CONSTELLATION

UNITS = 31
CELLS = 36


def cell_bits(magnitude):
    """Cells set by magnitudes (any shape): units k < m / 32, then binary cell 31 + j from bit 4 - j."""
    magnitude = np.asarray(magnitude, dtype=int)
    units = np.arange(UNITS) < (magnitude[..., None] >> 5)
    binary = (magnitude[..., None] >> (4 - np.arange(5))) & 1
    return np.concatenate([units, binary.astype(bool)], axis=-1)


class ModelConstellation:
    """The model's output for signed codes, as mondra_model computes it, for the search.

    The residual itself always comes from the SystemVerilog model; this copy only ranks codes.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        self.weights = np.asarray(parameters.weights, dtype=float)
        loaded = np.arange(CELLS + 1)
        self.gain_i = parameters.gain("i", loaded)
        self.gain_q = parameters.gain("q", loaded)

    def output(self, code_i, code_q):
        """Norton current (mA) for signed codes of any shape; a zero word counts as positive."""
        code_i, code_q = np.broadcast_arrays(np.asarray(code_i, dtype=int), np.asarray(code_q, dtype=int))
        bits_i, bits_q = cell_bits(np.abs(code_i)), cell_bits(np.abs(code_q))
        only_i = (bits_i & ~bits_q) @ self.weights
        only_q = (bits_q & ~bits_i) @ self.weights
        shared = (bits_i & bits_q) @ self.weights
        negative_i, negative_q = code_i < 0, code_q < 0
        rail_i = self.gain_i[bits_i.sum(axis=-1)] * np.where(negative_i, -self.parameters.negative_i, 1)
        rail_q = self.gain_q[bits_q.sum(axis=-1)] * np.where(negative_q, -self.parameters.negative_q, 1)
        summation = np.where(negative_i == negative_q, self.parameters.summation_equal,
                             self.parameters.summation_opposite)
        return (rail_i * only_i + rail_q * only_q + (1 + summation) * (rail_i + rail_q) * shared) / FULL_SCALE

    def rails(self, target):
        """Real I and Q parts (in LSB) that give target along the half-scale phasors."""
        middle = len(self.gain_i) // 2
        basis = np.array([[self.gain_i[middle].real, self.gain_q[middle].real],
                          [self.gain_i[middle].imag, self.gain_q[middle].imag]]) / FULL_SCALE
        target = np.asarray(target, dtype=complex)
        solved = np.linalg.solve(basis, np.stack([target.real.ravel(), target.imag.ravel()]))
        return solved[0].reshape(target.shape), solved[1].reshape(target.shape)

    def reachable(self):
        """Largest amplitude reached at every phase: the inscribed circle of the full-scale square."""
        full_i, full_q = self.output(FULL_SCALE, 0), self.output(0, FULL_SCALE)
        area = abs((np.conj(full_i) * full_q).imag)
        return min(area / abs(full_i), area / abs(full_q))

    def nearest(self, target, window=12, steps=4):
        """Signed codes whose output lies nearest each target.

        Newton steps along the linear inverse bring each target within a few LSB, and an exhaustive
        search of the window around that point, signs included, then finds the nearest code.
        """
        target = np.atleast_1d(np.asarray(target, dtype=complex))
        code_i, code_q = (np.rint(part) for part in self.rails(target))
        code_i = np.clip(code_i, -FULL_SCALE, FULL_SCALE).astype(int)
        code_q = np.clip(code_q, -FULL_SCALE, FULL_SCALE).astype(int)
        for _ in range(steps):
            step_i, step_q = self.rails(target - self.output(code_i, code_q))
            code_i = np.clip(np.rint(code_i + step_i), -FULL_SCALE, FULL_SCALE).astype(int)
            code_q = np.clip(np.rint(code_q + step_q), -FULL_SCALE, FULL_SCALE).astype(int)
        offsets = np.arange(-window, window + 1)
        grid_i = np.clip(code_i[:, None, None] + offsets[None, :, None], -FULL_SCALE, FULL_SCALE)
        grid_q = np.clip(code_q[:, None, None] + offsets[None, None, :], -FULL_SCALE, FULL_SCALE)
        grid_i, grid_q = np.broadcast_arrays(grid_i, grid_q)
        error = np.abs(self.output(grid_i, grid_q) - target[:, None, None])
        best = error.reshape(len(target), -1).argmin(axis=1)
        rows = np.arange(len(target))
        return grid_i.reshape(len(target), -1)[rows, best], grid_q.reshape(len(target), -1)[rows, best]


# WIDEBAND STIMULUS

SAMPLE_RATE = 125e6
TONES_HZ = np.array([-9, -7, -5, -3, -1, 1, 3, 5, 7, 9]) * 1e6
PERIOD_SAMPLES = 125          # the tones repeat every microsecond
PAPR_DB = 6.0
SEED = 2017


def envelope(amplitudes, time, frequencies=TONES_HZ):
    """Complex envelope of the tones at the given times (s)."""
    return np.exp(2j * np.pi * np.outer(np.atleast_1d(time), frequencies)) @ amplitudes


def papr_db(amplitudes, frequencies=TONES_HZ, points=20000):
    time = np.arange(points) / points * 1e-6
    power = np.abs(envelope(amplitudes, time, frequencies)) ** 2
    return 10 * np.log10(power.max() / np.mean(power))


def leakage_tones(peak, seed=SEED, papr=PAPR_DB, draws=400):
    """Ten equal tones whose phases, drawn from a fixed seed, give the PAPR nearest the target,
    scaled to the given envelope peak."""
    generator = np.random.default_rng(seed)
    best = None
    for _ in range(draws):
        amplitudes = np.exp(2j * np.pi * generator.random(len(TONES_HZ)))
        distance = abs(papr_db(amplitudes) - papr)
        if best is None or distance < best[0]:
            best = (distance, amplitudes)
    amplitudes = best[1]
    time = np.arange(20000) / 20000 * 1e-6
    return amplitudes * peak / np.abs(envelope(amplitudes, time)).max()


# PRE-FILTER

INVERSE_SINC = np.array([-1 / 24, 1 + 1 / 12, -1 / 24])
ADVANCE_TAPS = 6


def advance_taps(fraction, taps=ADVANCE_TAPS):
    """Lagrange taps that read a sampled signal fraction of a sample later, on samples
    k - taps/2 + 1 to k + taps/2."""
    nodes = np.arange(taps) - (taps // 2 - 1)
    weights = np.ones(taps)
    for index, node in enumerate(nodes):
        for other in nodes:
            if other != node:
                weights[index] *= (fraction - other) / (node - other)
    return nodes, weights


def prefilter(samples, advance):
    """One rail of a periodic sequence read advance samples later, with the hold's sinc droop undone."""
    samples = np.asarray(samples, dtype=float)
    whole = int(np.floor(advance))
    nodes, weights = advance_taps(advance - whole)
    advanced = sum(weight * np.roll(samples, -(whole + node)) for node, weight in zip(nodes, weights))
    return sum(tap * np.roll(advanced, -offset) for offset, tap in zip((-1, 0, 1), INVERSE_SINC))


def predistort(constellation, target, sample_ps, update_i_ps, update_q_ps):
    """Signed codes for a periodic target sampled at each load toggle.

    Each rail is moved to the centre of its own hold, which starts at its update time after the
    toggle, and its droop is undone; the nearest code is then sought for the two rails together.
    """
    rail_i, rail_q = constellation.rails(np.asarray(target, dtype=complex))
    rail_i = prefilter(rail_i, (update_i_ps + sample_ps / 2) / sample_ps)
    rail_q = prefilter(rail_q, (update_q_ps + sample_ps / 2) / sample_ps)
    middle = len(constellation.gain_i) // 2
    wanted = (rail_i * constellation.gain_i[middle] + rail_q * constellation.gain_q[middle]) / FULL_SCALE
    return constellation.nearest(wanted)
