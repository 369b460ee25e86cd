"""Known-answer tests of the switch-line code reading of the logic_spice bench."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402
import switch_codes  # noqa: E402

VDD = 1.8
PERIOD = 10e-9


def lines(code):
    """Switch-line levels of a code: 4 binary LSB lines, then 7 unary lines."""
    bits = [(code >> k) & 1 for k in range(4)] + [int(code // 16 > k) for k in range(7)]
    return [VDD * bit for bit in bits]


def test_codes_of_the_calibration_and_the_pins():
    assert switch_codes.line_code(lines(63), VDD) == 63
    assert switch_codes.line_code(lines(64), VDD) == 64
    assert switch_codes.line_code(lines(100), VDD) == 100
    assert switch_codes.line_code(lines(20), VDD) == 20
    assert switch_codes.line_code(lines(32), VDD) == 32


def test_line_order_is_binary_first():
    levels = [0.0] * 11
    levels[4] = VDD
    assert switch_codes.line_code(levels, VDD) == 16
    levels = [0.0] * 11
    levels[3] = VDD
    assert switch_codes.line_code(levels, VDD) == 8


def test_broken_thermometer_and_mid_level_give_no_code():
    levels = lines(64)
    levels[4] = 0.0
    assert switch_codes.line_code(levels, VDD) is None
    levels = lines(64)
    levels[0] = VDD / 2
    assert switch_codes.line_code(levels, VDD) is None


def record(path, i_codes, q_codes, sense):
    """A wrdata file: DCLK rises at 0.3 ns into each period and falls 5 ns later; the lines take the
    period's codes 0.5 ns after the rise, and SENSE_EN its period's level 0.4 ns after it."""
    time = np.arange(0, len(i_codes) * PERIOD, 10e-12)
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    columns = {"time": time, "v(dclk)": np.where((phase >= 0.3e-9) & (phase < 5.3e-9), VDD, 0.0)}
    late = np.where(phase >= 0.4e-9, index, index - 1).clip(0)
    columns["v(sense_en)"] = VDD * np.array(sense)[late]
    for path_name, codes in (("i", i_codes), ("q", q_codes)):
        settled = np.where(phase >= 0.5e-9, index, index - 1).clip(0)
        levels = np.array([lines(code) for code in codes])[settled]
        for k in range(11):
            columns[f"v({path_name}sw{k})"] = levels[:, k]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_codes_are_read_midway_between_the_updates(tmp_path):
    i_codes = [64, 100, 100, 63, 64, 32, 64, 100]
    q_codes = [64, 20, 20, 63, 64, 63, 95, 20]
    sense = [0, 0, 1, 1, 1, 1, 0, 0]
    record(tmp_path / "r.dat", i_codes, q_codes, sense)
    rows = switch_codes.sampled_codes(spectrum.read_wrdata(str(tmp_path / "r.dat")), VDD)
    assert [(row[0], row[1]) for row in rows] == list(zip(i_codes, q_codes))
    assert [int(row[2]) for row in rows] == sense
    # Periods 3 to 6 were registered from a period with SENSE_EN high; 5 and 6 hold a wrong code
    assert switch_codes.calibration_codes(rows) == (4, 2)


def test_calibration_period_lags_sense_en_by_one():
    rows = [(100, 20, False), (100, 20, True), (100, 20, True), (63, 63, True), (64, 64, False), (32, 32, False)]
    assert switch_codes.calibration_codes(rows) == (3, 1)


def test_no_dclk_edges_is_an_error():
    waves = {"time": np.linspace(0, 1e-8, 11), "v(dclk)": np.zeros(11)}
    with pytest.raises(spectrum.MeasureError):
        switch_codes.sampled_codes(waves, VDD)
