"""Known answers of the calibration search study."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cal_search  # noqa: E402


def test_search_nulls_a_carrier_on_one_axis():
    print("carrier of 10 steps on I, no rotation")
    trims = cal_search.search([[10.0, 0.0]], 0.0, 0.0)
    assert abs(trims[0, 0] + 10) <= 1
    assert abs(trims[0, 1]) <= 1


def test_search_reaches_the_largest_carrier_in_each_direction():
    print("carriers of 16 steps at 30 degrees of rotation")
    angles = np.radians(np.arange(0, 360, 15))
    carriers = 16 * np.stack([np.cos(angles), np.sin(angles)], axis=1)
    assert cal_search.residual(carriers, math.radians(30), 0.0).max() < 2.0


def test_ties_hold_the_trims():
    print("carrier inside the dead zone")
    trims = cal_search.search([[1.0, -1.0]], 0.0, 1.5)
    assert trims.tolist() == [[0, 0]]


def test_rotation_beyond_45_degrees_loses_the_null():
    print("rotation of 60 degrees")
    carriers = cal_search.random_carriers(2000, 16.0, seed=3)
    assert cal_search.residual(carriers, math.radians(60), 0.0).max() > 4.0
    assert cal_search.residual(carriers, math.radians(40), 0.0).max() < 2.5
