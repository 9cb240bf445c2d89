import cmath
import math

import numpy as np
import pytest

from measure.predistortion import Constellation, overlap


def test_overlap_counts_shared_units_and_bits():
    assert overlap(1023, 1023) == 1023
    assert overlap(1023, 0) == 0
    assert overlap(64 + 16 + 1, 96 + 16 + 2) == 64 + 16
    assert overlap(96, 64) == overlap(64, 96) == 64


def make(summation=0.0):
    i_only = 3.6e-3 * cmath.exp(1j * math.radians(10))
    q_only = 3.5e-3 * cmath.exp(1j * math.radians(-82))
    return Constellation(i_only, q_only, (i_only + q_only) * (1 + summation))


@pytest.mark.parametrize("code", [(700, -300), (-1023, 1023), (5, 1000), (-640, -641), (0, -17)])
def test_exact_point_is_found(code):
    constellation = make(0.004 + 0.003j)
    target = constellation.output(abs(code[0]), abs(code[1]), np.sign(code[0]) or 1, np.sign(code[1]) or 1)
    assert constellation.nearest(target) == code


def test_summation_term_moves_the_answer():
    # the same target read without the summation term lands on another code
    with_term = make(0.01)
    target = with_term.output(600, 600)
    assert with_term.nearest(target) == (600, 600)
    assert make(0.0).nearest(target) != (600, 600)


def test_full_scale_calibration_points():
    constellation = make(0.02)
    assert constellation.output(1023, 0) == pytest.approx(constellation.i_only)
    assert constellation.output(1023, 1023) == pytest.approx((constellation.i_only + constellation.q_only) * 1.02)


def test_residual_is_within_half_an_lsb():
    constellation = make(0.003)
    target = 2.9e-3 * cmath.exp(1j * math.radians(-150))
    code_i, code_q = constellation.nearest(target)
    residual = abs(constellation.output(abs(code_i), abs(code_q), np.sign(code_i), np.sign(code_q)) - target)
    assert residual < 3.6e-3 / 1023


def test_cancelling_calibration_fails():
    with pytest.raises(ValueError):
        Constellation(1e-3, -1e-3, 0)
