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
