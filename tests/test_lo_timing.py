"""Known-answer tests of the LO overlap measurement."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lo_timing  # noqa: E402
from spectrum import MeasureError  # noqa: E402

PERIOD = 2.5e-9
EDGE = 40e-12
VDD = 1.8


def phase(time, rise, fall):
    """A 400 MHz gate wave, high from rise to fall of each period, with linear edges."""
    t = np.mod(time - rise, PERIOD)
    high = fall - rise
    wave = np.clip(t / EDGE, 0, 1) * np.clip((high + EDGE - t) / EDGE, 0, 1)
    return VDD * wave


def test_known_gap_at_mid_swing():
    time = np.arange(0, 12e-9, 1e-12)
    first = phase(time, 100e-12, 1250e-12)
    second = phase(time, 1250e-12 + 30e-12, 2500e-12 + 100e-12 - 50e-12)
    gaps = lo_timing.pair_gaps(time, first, second, VDD / 2, 3e-9, 11e-9)
    assert gaps.min() == pytest.approx(30e-12, abs=0.5e-12)
    assert gaps.max() == pytest.approx(50e-12, abs=0.5e-12)


def test_overlap_is_negative_and_order_does_not_matter():
    time = np.arange(0, 12e-9, 1e-12)
    first = phase(time, 100e-12, 1300e-12)
    second = phase(time, 1250e-12, 2500e-12 + 100e-12 + 20e-12)
    one = lo_timing.pair_gaps(time, first, second, VDD / 2, 3e-9, 11e-9)
    two = lo_timing.pair_gaps(time, second, first, VDD / 2, 3e-9, 11e-9)
    assert one.min() == pytest.approx(-50e-12, abs=0.5e-12)
    assert two.min() == pytest.approx(-50e-12, abs=0.5e-12)


def test_level_low_on_the_edge_shrinks_the_gap():
    time = np.arange(0, 12e-9, 1e-12)
    first = phase(time, 100e-12, 1250e-12)
    second = phase(time, 1280e-12, 2550e-12)
    mid = lo_timing.pair_gaps(time, first, second, VDD / 2, 3e-9, 11e-9).min()
    low = lo_timing.pair_gaps(time, first, second, 0.25 * VDD, 3e-9, 11e-9).min()
    assert low == pytest.approx(mid - 0.5 * EDGE, abs=0.5e-12)


def test_turn_on_level_interpolates():
    gate = np.linspace(0, 1.8, 181)
    current = 1e-6 * np.exp((gate - 0.7) / 0.05)
    level = lo_timing.turn_on_level(gate, current, 2e-6)
    assert level == pytest.approx(0.7 + 0.05 * np.log(2), abs=2e-3)


def test_replica_that_never_turns_on_fails():
    gate = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasureError):
        lo_timing.turn_on_level(gate, np.zeros_like(gate), 2e-6)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo_timing.main(["lo_gates.dat", "turn_on.dat", "--start", "5e-9", "--stop", "15e-9"]) == 1


def test_quadrature_error_sign_and_size():
    time = np.arange(0, 12e-9, 1e-12)
    late = 6.9444e-12  # 1 degree of 400 MHz
    waves = {
        "v(xcore.lo_i)": phase(time, 0.0, 1250e-12),
        "v(xcore.lo_ib)": phase(time, 1250e-12, 2500e-12),
        "v(xcore.lo_q)": phase(time, -625e-12 + late, 625e-12 + late),
        "v(xcore.lo_qb)": phase(time, 625e-12 + late, 1875e-12 + late),
    }
    error = lo_timing.quadrature_error(time, waves, lo_timing.PAIRS, 2.5e-9, 10e-9, VDD)
    assert error == pytest.approx(-1.0, abs=0.02)
    waves["v(xcore.lo_q)"], waves["v(xcore.lo_qb)"] = waves["v(xcore.lo_qb)"], waves["v(xcore.lo_q)"]
    swapped = lo_timing.quadrature_error(time, waves, lo_timing.PAIRS, 2.5e-9, 10e-9, VDD)
    assert abs((swapped - 179.0 + 180.0) % 360.0 - 180.0) < 0.02
