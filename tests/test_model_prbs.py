"""PRBS generators of the model against their polynomials."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model.stimulus import UI, photocurrent_points, prbs7, prbs15  # noqa: E402


@pytest.mark.parametrize("generator, length, tap, period", [(prbs7, 7, 6, 127), (prbs15, 15, 14, 32767)])
def test_prbs_follows_its_polynomial_and_period(generator, length, tap, period):
    bits = generator(2 * period + 50)
    # x^length + x^tap + 1: each bit is the sum of the bits length and tap places before it
    for n in range(length, len(bits)):
        assert bits[n] == bits[n - tap] ^ bits[n - length]
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert int(bits[:period].sum()) == (period + 1) // 2
    for shift in (1, 2, 3, period // 2):
        assert not np.array_equal(bits[:period], bits[shift:shift + period])


def test_prbs7_starts_as_the_lane_sends_it():
    # the all-ones seed gives seven ones, then the register's zeros
    assert prbs7(12).tolist() == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]


def test_prbs_rejects_a_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs15(10, seed=1 << 15)


def test_photocurrent_edges_sit_on_the_bit_starts():
    points = photocurrent_points([0, 1, 1, 0], start=0.4e-9, zero=50e-6, one=250e-6, edge=5e-12, tail=1e-9)
    assert points[0] == (0.0, 50e-6)
    assert points[1] == pytest.approx((0.4e-9 + UI, 50e-6))
    assert points[2] == pytest.approx((0.4e-9 + UI + 5e-12, 250e-6))
    assert points[3] == pytest.approx((0.4e-9 + 3 * UI, 250e-6))
    assert points[4] == pytest.approx((0.4e-9 + 3 * UI + 5e-12, 50e-6))
