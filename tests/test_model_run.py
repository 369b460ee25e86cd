"""Known-answer tests of the real-number model and its runner."""
import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import codes  # noqa: E402
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

STEP = 156.25e-12
LO_HZ = 400e6
LO_PERIOD = 2.5e-9
DEFAULTS = model_run.model_parameters()

# Four static segments of three DCLK periods: I at 127 and 0 with Q at 64, then Q at 127 and 0
SEGMENTS = ((127, 64), (0, 64), (64, 127), (64, 0))
SEGMENT_NS = 30.0


def square_response(time_s, f_sum):
    """Steady response of the sum pole to lo_i, a +-1 square wave that rises at each CLK rising edge.

    Each model update holds the LO value that it reads over the step ending there, so the
    square wave seen by the pole is advanced by half a step.
    """
    tau = 1.0 / (2 * math.pi * f_sum)
    half = LO_PERIOD / 2
    since_edge = np.mod(time_s + STEP / 2, LO_PERIOD)
    first_half = since_edge < half
    since_half = np.where(first_half, since_edge, since_edge - half)
    rising = 1.0 - (1.0 + math.tanh(half / (2 * tau))) * np.exp(-since_half / tau)
    return np.where(first_half, rising, -rising)


def segment_phasors(params, workdir):
    """400 MHz phasors of OUTP - OUTN in each static segment, after the DAC pole has settled."""
    pairs = [pair for pair in SEGMENTS for _ in range(3)]
    time_s, differential = model_run.run_model(params, pairs, workdir)
    phasors = []
    for index in range(len(SEGMENTS)):
        start = (index * SEGMENT_NS + 17.5) * 1e-9
        phasors.append(model_run.phasor(time_s, differential, LO_HZ, start, start + 4 * LO_PERIOD))
    unit_time = np.arange(64) * STEP + 0.5 * STEP
    unit = model_run.phasor(unit_time, square_response(unit_time, params.get("F_SUM", DEFAULTS["F_SUM"])),
                            LO_HZ, 0.0, 4 * LO_PERIOD)
    return phasors, unit


def test_static_paths_follow_the_gain_equation(tmp_path):
    (high_i, low_i, high_q, low_q), unit = segment_phasors({}, tmp_path)
    path_i = (high_i - low_i) / 2
    path_q = (high_q - low_q) / 2
    expected = DEFAULTS["G_BUF"] * 0.5 * DEFAULTS["K_I_RE"] * DEFAULTS["V_LSB_I"] * 63.5 * unit
    assert abs(path_i) == pytest.approx(abs(expected), rel=0.01)
    assert abs(path_q) == pytest.approx(abs(expected), rel=0.01)
    assert math.degrees(cmath.phase(path_i / expected)) == pytest.approx(0.0, abs=0.5)

    # Q leads I, which puts I = cos, Q = sin above the carrier
    assert math.degrees(cmath.phase(path_q / path_i)) == pytest.approx(90.0, abs=0.5)

    # The step samples fold LO harmonics 15 and 17 onto the fundamental, 1.3% over the continuous figure
    h_sum = 1 / abs(1 + 1j * LO_HZ / DEFAULTS["F_SUM"])
    continuous = DEFAULTS["G_BUF"] * h_sum * 0.5 * (4 / math.pi) * DEFAULTS["K_I_RE"] * DEFAULTS["V_LSB_I"] * 63.5
    assert abs(path_i) / continuous == pytest.approx(1.013, abs=0.003)


def test_complex_gains_offsets_and_carrier(tmp_path):
    params = {"K_I_RE": 0.0, "K_I_IM": 0.5, "K_Q_RE": 0.6, "K_Q_IM": 0.3, "V_OS_I": 2e-3, "V_OS_Q": -1e-3,
              "CARRIER_RE": 4e-3, "CARRIER_IM": -3e-3, "V_LSB_Q": 3.0e-3, "G_BUF": 0.9, "F_SUM": 1.1e9}
    (high_i, low_i, high_q, low_q), unit = segment_phasors(params, tmp_path)
    gain_i = complex(params["K_I_RE"], params["K_I_IM"])
    gain_q = complex(params["K_Q_RE"], params["K_Q_IM"])
    scale = params["G_BUF"] * 0.5 * unit
    expected_i = scale * gain_i * DEFAULTS["V_LSB_I"] * 63.5
    expected_q = scale * 1j * gain_q * params["V_LSB_Q"] * 63.5

    # Carrier, both offsets and the half LSB of Q at code 64 appear when I steps about mid-scale
    expected_common = (params["G_BUF"] * unit * (math.pi / 4) * complex(params["CARRIER_RE"], params["CARRIER_IM"])
                       + scale * gain_i * params["V_OS_I"]
                       + scale * 1j * gain_q * (params["V_OS_Q"] + 0.5 * params["V_LSB_Q"]))
    for measured, expected in (((high_i - low_i) / 2, expected_i), ((high_q - low_q) / 2, expected_q),
                               ((high_i + low_i) / 2, expected_common)):
        assert abs(measured) == pytest.approx(abs(expected), rel=0.01)
        assert math.degrees(cmath.phase(measured / expected)) == pytest.approx(0.0, abs=0.5)


def tone_sidebands(params, workdir):
    time_s, differential = model_run.run_model(params, codes.tone_codes() * 2, workdir)
    upper = model_run.phasor(time_s, differential, LO_HZ + 12.5e6, 80e-9, 160e-9)
    lower = model_run.phasor(time_s, differential, LO_HZ - 12.5e6, 80e-9, 160e-9)
    return upper, lower


def test_dac_pole_sets_the_tone_gain(tmp_path):
    upper, lower = tone_sidebands({}, tmp_path / "fast")
    slow_upper, _ = tone_sidebands({"F_DAC_I": 12.5e6, "F_DAC_Q": 12.5e6}, tmp_path / "slow")
    assert 20 * math.log10(abs(upper) / abs(lower)) > 40
    pole = 1 / (1 + 1j * 12.5e6 / DEFAULTS["F_DAC_I"])
    ratio = slow_upper / upper
    assert abs(ratio) == pytest.approx(abs((1 / (1 + 1j)) / pole), rel=0.005)
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(math.degrees(cmath.phase((1 / (1 + 1j)) / pole)), abs=0.5)


def test_record_covers_every_step(tmp_path):
    time_s, differential = model_run.run_model({}, [(64, 64)], tmp_path, stop_ns=3.0)
    assert time_s.size == round(3e-9 / STEP)
    assert time_s[0] == pytest.approx(STEP / 2)
    assert np.all(np.isfinite(differential))


def test_phasor_known_answer():
    time_s = (np.arange(256) + 0.5) * STEP
    wave = 0.3 * np.cos(2 * math.pi * LO_HZ * time_s + 0.7) + 0.1 * np.cos(2 * math.pi * 3 * LO_HZ * time_s) + 0.05
    value = model_run.phasor(time_s, wave, LO_HZ, 0.0, 256 * STEP)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert cmath.phase(value) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(ModelError):
        model_run.phasor(time_s, wave, LO_HZ * 1.1, 0.0, 256 * STEP)
    with pytest.raises(ModelError):
        model_run.phasor(time_s ** 1.01, wave, LO_HZ, 0.0, 256 * STEP)


@pytest.mark.parametrize("params", [{"K_I": 0.7}, {"k_i_re": 0.7}, {"G_BUF": float("nan")}, {"G_BUF": "0.9"},
                                    {"STEP": True}])
def test_bad_parameter_raises(tmp_path, params):
    with pytest.raises(ModelError):
        model_run.run_model(params, [(64, 64)], tmp_path)


@pytest.mark.parametrize("pairs", [[(128, 64)], [(64, -1)], [(64, 64.0)], [(64,)], [64], [(True, 64)], []])
def test_bad_code_raises(tmp_path, pairs):
    with pytest.raises(ModelError):
        model_run.run_model({}, pairs, tmp_path)


@pytest.mark.parametrize("stop_ns", [0.0, -10.0, float("inf"), "100"])
def test_bad_stop_time_raises(tmp_path, stop_ns):
    with pytest.raises(ModelError):
        model_run.run_model({}, [(64, 64)], tmp_path, stop_ns=stop_ns)


def test_simulator_failure_raises(tmp_path, monkeypatch):
    # A zero pole stops the model with $fatal
    with pytest.raises(ModelError, match="vvp"):
        model_run.run_model({"F_SUM": 0.0}, [(64, 64)], tmp_path / "fatal", stop_ns=1.0)

    broken = tmp_path / "broken.sv"
    broken.write_text(open(model_run.MODEL).read().replace("endmodule", ""))
    monkeypatch.setattr(model_run, "MODEL", str(broken))
    with pytest.raises(ModelError, match="iverilog"):
        model_run.run_model({}, [(64, 64)], tmp_path / "compile", stop_ns=1.0)


def write_record(path, rows, end=True, header="time_s differential_v"):
    lines = [header] + [" ".join(str(field) for field in row) for row in rows]
    if end:
        lines.append(f"end {len(rows)}")
    path.write_text("\n".join(lines) + "\n")


def test_record_reader(tmp_path):
    good = [((k + 0.5) * STEP, 0.01 * k) for k in range(4)]
    path = tmp_path / "record.txt"
    write_record(path, good)
    time_s, value = model_run.read_record(str(path), 4, STEP)
    assert value[3] == pytest.approx(0.03)

    garbled = {
        "truncated": (good[:3], True, 4),
        "no end line": (good, False, 4),
        "not a number": (good[:3] + [(good[3][0], "x")], True, 4),
        "unknown output": (good[:3] + [(good[3][0], "nan")], True, 4),
        "missing field": (good[:3] + [(good[3][0],)], True, 4),
        "wrong times": ([(t * 2, v) for t, v in good], True, 4),
        "empty": ([], True, 4),
    }
    for name, (rows, end, steps) in garbled.items():
        write_record(path, rows, end)
        with pytest.raises(ModelError):
            model_run.read_record(str(path), steps, STEP)
    write_record(path, good, header="time value")
    with pytest.raises(ModelError):
        model_run.read_record(str(path), 4, STEP)
    with pytest.raises(ModelError):
        model_run.read_record(str(tmp_path / "missing.txt"), 4, STEP)


# Calibration through iqmod_logic and the model's detector
TRIM_STEP = DEFAULTS["TRIM_I"]
QUIET = {"CARRIER_RE": 0.0, "CARRIER_IM": 0.0, "DET_ROT": 0.0}


@pytest.mark.parametrize("offsets, expected", [
    ({"V_OS_I": 9 * TRIM_STEP}, (-9, 0)),
    ({"V_OS_Q": -6 * TRIM_STEP}, (0, 6)),
])
def test_calibration_finds_a_known_carrier(tmp_path, offsets, expected):
    result = model_run.run_calibration(dict(QUIET, **offsets), codes.tone_codes() * 2, tmp_path)
    assert abs(result.trim_i - expected[0]) <= 1
    assert abs(result.trim_q - expected[1]) <= 1
    assert 384 <= result.periods <= 392
    assert result.time_s.size == round(160e-9 / STEP)

    # Trims within one step on each axis leave at most the carrier of 1.41 steps with the tone
    carrier = model_run.phasor(result.time_s, result.differential, LO_HZ, 80e-9, 160e-9)
    h_sum = 1 / abs(1 + 1j * LO_HZ / DEFAULTS["F_SUM"])
    per_step = DEFAULTS["G_BUF"] * h_sum * 0.5 * (4 / math.pi) * DEFAULTS["K_I_RE"] * TRIM_STEP
    assert abs(carrier) < 1.6 * per_step


def test_offset_beyond_the_carrier_ties_every_decision(tmp_path):
    # An offset that does not flip with CHOP gives equal decisions, which hold the trim at zero
    params = dict(QUIET, V_OS_I=9 * TRIM_STEP, DET_OS_I=5e-3)
    result = model_run.run_calibration(params, [(64, 64)], tmp_path)
    assert result.trim_i == 0
    assert abs(result.trim_q) <= 1


def test_calibration_keeps_the_lower_sideband(tmp_path):
    result = model_run.run_calibration(QUIET, codes.tone_codes() * 2, tmp_path, sb=True)
    upper = model_run.phasor(result.time_s, result.differential, LO_HZ + 12.5e6, 80e-9, 160e-9)
    lower = model_run.phasor(result.time_s, result.differential, LO_HZ - 12.5e6, 80e-9, 160e-9)
    assert 20 * math.log10(abs(lower) / abs(upper)) > 30


def test_dynamic_offset_moves_the_carrier_as_a_static_offset(tmp_path):
    # Codes 63 and 64 switch 31 units at every update, so DYN_I acts as 31 * DYN_I per 10 ns
    alternating = [(63, 64), (64, 64)] * 8
    dynamic = 2e-13
    static = 31 * dynamic / 10e-9
    phasors = []
    for name, params in (("zero", {}), ("dynamic", {"DYN_I": dynamic}), ("static", {"V_OS_I": static})):
        time_s, differential = model_run.run_model(params, alternating, tmp_path / name)
        phasors.append(model_run.phasor(time_s, differential, LO_HZ, 80e-9, 160e-9))
    zero, with_dynamic, with_static = phasors
    ratio = (with_dynamic - zero) / (with_static - zero)
    assert abs(ratio) == pytest.approx(1.0, abs=0.15)
    assert math.degrees(abs(cmath.phase(ratio))) < 15


def write_log(path, lines):
    path.write_text("\n".join(["iqmod_model_tb: 8 codes, 512 steps"] + lines) + "\n")
    return str(path)


def test_calibration_log_reader(tmp_path):
    good = ["cal_trim_i = -9", "cal_trim_q = 1", "cal_periods = 387"]
    assert model_run.read_calibration(write_log(tmp_path / "good.log", good)) == (-9, 1, 387)

    garbled = {
        "missing trim": good[1:],
        "unknown trim": ["cal_trim_i = x"] + good[1:],
        "repeated": good + ["cal_trim_q = 2"],
        "out of range": ["cal_trim_i = 40"] + good[1:],
        "no time": good[:2] + ["cal_periods = "],
        "too long": good[:2] + ["cal_periods = 2001"],
        "timed out": ["iqmod_model_tb: calibration timed out after 2000 DCLK periods"],
    }
    for name, lines in garbled.items():
        with pytest.raises(ModelError):
            model_run.read_calibration(write_log(tmp_path / f"{name}.log", lines))
    with pytest.raises(ModelError):
        model_run.read_calibration(str(tmp_path / "missing.log"))


def test_sense_offset_is_the_detected_carrier():
    params = model_run.with_sense_offset({"DET_GAIN": 2.0}, 0.35e-3)
    assert params["DET_OS_I"] == pytest.approx(2.0 * 2 / math.pi * 0.35e-3)
    assert params["DET_OS_Q"] == params["DET_OS_I"]


def test_tone_window_spans_one_tone_period_of_whole_steps():
    start, stop, points = model_run.tone_window({})
    step = DEFAULTS["STEP"]
    assert stop - start == pytest.approx(80e-9)
    assert points == 512
    assert (start / step) % 1 == pytest.approx(0.5)
    assert start >= 100e-9


def test_calibration_takes_out_a_known_offset(tmp_path):
    # Five trim steps of offset on I: the untrimmed tone reads its carrier, the calibrated one far less
    params = {"V_OS_I": -5 * DEFAULTS["TRIM_I"], "CARRIER_RE": 0.0, "CARRIER_IM": 0.0, "DET_ROT": 0.0}
    untrimmed = model_run.tone_figures(params, tmp_path / "untrimmed")
    result, calibrated = model_run.calibrated_tone(params, tmp_path / "calibrated")
    assert abs(result.trim_i - 5) <= 1 and abs(result.trim_q) <= 1
    assert untrimmed["carrier_leakage_dbc"] > -50
    assert calibrated["carrier_leakage_dbc"] < untrimmed["carrier_leakage_dbc"] - 10


def test_detector_angle_follows_the_path_gain(tmp_path):
    # With the sum pole far away the mixers see the two LO squares themselves, so the pair's angle is
    # the I path gain's
    params = {"F_SUM": 1e12, "K_I_RE": 0.9 * math.cos(0.3), "K_I_IM": 0.9 * math.sin(0.3)}
    assert model_run.detector_angle(params, tmp_path) == pytest.approx(0.3, abs=2e-3)
    params["K_I_IM"] = -params["K_I_IM"]
    assert model_run.detector_angle(params, tmp_path / "negative") == pytest.approx(-0.3, abs=2e-3)


def test_lo_squares_lead_by_a_quarter_period():
    time_s = (np.arange(64) + 0.5) * 2.5e-9 / 64
    lo_i, lo_q = model_run.lo_squares(time_s)
    assert list(lo_i[:32]) == [1.0] * 32 and list(lo_i[32:]) == [-1.0] * 32
    assert np.array_equal(lo_q, np.roll(lo_i, -16))
