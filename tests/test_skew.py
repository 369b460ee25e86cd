"""Known-answer tests of the I/Q skew measurement."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import skew  # noqa: E402
from spectrum import MeasureError  # noqa: E402

PERIOD = 2.5e-9
EDGE = 50e-12
SUPPLY = 1.8
START, STOP = 5e-9, 15e-9


def uneven_time():
    """Simulator-like time points, denser in some places."""
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.3e-12, 2e-12, size=16000)
    return np.concatenate([[0.0], np.cumsum(steps)])


def differential(time, rise, fall_shift=0.0):
    """Differential LO of +-SUPPLY with 50 ps edges, rising through zero at rise + k * PERIOD.

    fall_shift moves every falling crossing later by that much."""
    corners_t, corners_v = [], []
    for k in range(-2, int(time[-1] / PERIOD) + 3):
        up = rise + k * PERIOD
        down = up + PERIOD / 2 + fall_shift
        corners_t += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        corners_v += [-SUPPLY, SUPPLY, SUPPLY, -SUPPLY]
    return np.interp(time, corners_t, corners_v)


def quadrature(time, extra_lead=0.0, fall_shift=0.0):
    """I and a Q that leads it by a quarter period plus extra_lead."""
    lo_i = differential(time, 0.7e-9)
    lo_q = differential(time, 0.7e-9 - PERIOD / 4 - extra_lead, fall_shift)
    return lo_i, lo_q


@pytest.mark.parametrize("extra", [0.0, 2e-12, -3e-12, 25e-12])
def test_phase_skew_reads_the_extra_lead(extra):
    print(f"extra lead {extra * 1e12:.1f} ps")
    time = uneven_time()
    lo_i, lo_q = quadrature(time, extra)
    result = skew.phase_skew(time, lo_i, lo_q, START, STOP, SUPPLY)
    assert result == pytest.approx(extra, abs=0.05e-12)


def test_q_lagging_reads_half_a_period():
    time = uneven_time()
    lo_i = differential(time, 0.7e-9)
    lo_q = differential(time, 0.7e-9 + PERIOD / 4)
    result = skew.phase_skew(time, lo_i, lo_q, START, STOP, SUPPLY)
    assert abs(result) == pytest.approx(PERIOD / 2, abs=0.1e-12)


def test_phase_skew_averages_a_duty_error():
    # Falling Q crossings 4 ps late move the fundamental's phase by half that
    time = uneven_time()
    lo_i, lo_q = quadrature(time, fall_shift=4e-12)
    result = skew.phase_skew(time, lo_i, lo_q, START, STOP, SUPPLY)
    assert result == pytest.approx(-2e-12, abs=0.05e-12)


def test_edge_skews_follow_each_edge():
    time = uneven_time()
    lo_i, lo_q = quadrature(time, extra_lead=1e-12, fall_shift=4e-12)
    skews = skew.edge_skews(time, lo_i, lo_q, START, STOP)
    assert len(skews) == 8
    assert sorted(set(np.round(skews * 1e12, 2))) == pytest.approx([-3.0, 1.0], abs=0.02)
    assert skew.worst(skews) == pytest.approx(-3e-12, abs=0.02e-12)


@pytest.mark.parametrize("values, expected", [([1, -3], -3), ([-3, 1], -3), ([3, -1], 3), ([-1, 3], 3)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert skew.worst(values) == expected


def test_flat_lo_fails():
    time = uneven_time()
    lo_i, _ = quadrature(time)
    with pytest.raises(MeasureError):
        skew.phase_skew(time, lo_i, np.zeros_like(time), START, STOP, SUPPLY)
    with pytest.raises(MeasureError):
        skew.edge_skews(time, lo_i, np.zeros_like(time), START, STOP)


def test_window_of_partial_periods_fails():
    time = uneven_time()
    lo_i, lo_q = quadrature(time)
    with pytest.raises(MeasureError):
        skew.phase_skew(time, lo_i, lo_q, START, STOP - 1e-9, SUPPLY)


def write_gates(path, time, lo_i, lo_q):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(skew.GATES) + "\n")
        for row in zip(time, lo_i / 2, -lo_i / 2, lo_q / 2, -lo_q / 2):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    time = uneven_time()
    lo_i, lo_q = quadrature(time, 1.5e-12)
    write_gates(tmp_path / "gates.dat", time, lo_i, lo_q)
    status = skew.main([str(tmp_path / "gates.dat"), "--start", "5e-9", "--stop", "15e-9", "--supply", "1.8"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    figures = dict(line.split(" = ") for line in output.strip().splitlines())
    assert float(figures["iq_skew_ps"]) == pytest.approx(1.5, abs=0.05)
    assert float(figures["iq_skew_signed_ps"]) == pytest.approx(1.5, abs=0.05)
    assert float(figures["edge_skew_ps"]) == pytest.approx(1.5, abs=0.05)


def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys):
    arguments = ["--start", "5e-9", "--stop", "15e-9", "--supply", "1.8"]
    assert skew.main([str(tmp_path / "absent.dat")] + arguments) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time " + " ".join(skew.GATES) + "\n0 0.1 0.2 oops 0.4\n")
    assert skew.main([str(garbled)] + arguments) == 1
    short = tmp_path / "short.dat"
    short.write_text("time v(xcore.lo_i) v(xcore.lo_ib)\n0 0.1 0.2\n1e-9 0.2 0.1\n")
    assert skew.main([str(short)] + arguments) == 1
    assert "measure error" in capsys.readouterr().err
