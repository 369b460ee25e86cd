"""Model parameter extraction on records with known answers."""
import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_params  # noqa: E402
import spectrum  # noqa: E402

LO = model_params.LO_HZ
UNITS = {"u1": 16, "u2": 16, "u3": 16, "u4": 16, "u5": 16, "u6": 16, "u7": 16, "b0": 1, "b1": 2, "b2": 4, "b3": 8}


def test_switch_lines_of_codes():
    assert model_params.switch_bits(64) == [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert model_params.switch_bits(127) == [1] * 11
    assert model_params.switch_bits(5) == [0] * 7 + [1, 0, 1, 0]
    assert model_params.line_bits(5) == [1, 0, 1, 0] + [0] * 7
    with pytest.raises(model_params.ParameterError):
        model_params.switch_bits(128)


def test_pole_of_a_first_order_roll_off():
    freq = np.logspace(6, 10, 161)
    for pole in (97e6, 836e6):
        magnitude = 1000 / np.abs(1 + 1j * freq / pole)
        assert model_params.pole_frequency(freq, magnitude) == pytest.approx(pole, rel=5e-3)
    # The first pole is found when a second follows it
    magnitude = 1 / np.abs((1 + 1j * freq / 100e6) * (1 + 1j * freq / 2e9))
    assert model_params.pole_frequency(freq, magnitude) == pytest.approx(100e6, rel=0.05)


def test_pole_record_must_be_whole():
    freq = np.logspace(6, 10, 161)
    with pytest.raises(model_params.ParameterError):
        model_params.pole_frequency(freq, np.ones_like(freq))
    with pytest.raises(model_params.ParameterError):
        model_params.pole_frequency(freq[:2], np.ones(2))
    with pytest.raises(model_params.ParameterError):
        model_params.pole_frequency(freq, np.full_like(freq, np.nan))


def cells_of(unit_i, unit_q, skew=0.0):
    """Cell currents of both DACs; skew puts an extra share on the I DAC's top unary cell."""
    cells = {"xdaci": {name: units * unit_i for name, units in UNITS.items()},
             "xdacq": {name: units * unit_q for name, units in UNITS.items()}}
    cells["xdaci"]["u7"] *= 1 + skew
    return cells


def test_open_circuit_from_cell_currents():
    loads = {"dac_ip": 1000.0, "dac_in": 1000.0, "dac_qp": 1000.0, "dac_qn": 1000.0}
    cells = cells_of(4e-6, 4e-6)
    assert model_params.open_circuit(loads, cells, 127, "i") == pytest.approx(0.508)
    assert model_params.open_circuit(loads, cells, 0, "q") == pytest.approx(-0.508)
    assert model_params.open_circuit(loads, cells, 64, "i") == pytest.approx(0.004)

    # A larger R_L on the negative node pulls the mid-scale value down
    loads["dac_in"] = 1010.0
    assert model_params.open_circuit(loads, cells, 64, "i") == pytest.approx(0.004 - 0.01 * 0.252, rel=1e-6)


def synthetic_records(truth, f_sum, buffer_gain, reference_turn):
    """Sum and output waveforms of each set of codes from the gain equation, with harmonics added."""
    loads = {"dac_ip": 1000.0, "dac_in": 1000.0, "dac_qp": 1000.0, "dac_qn": 1000.0}
    cells = cells_of(truth["unit_i"], truth["unit_q"], truth["skew"])
    sum_pole = 1 / (1 + 1j * LO / f_sum)
    time = np.arange(0, model_params.STOP_S + 10e-12, 5e-12)
    records, open_volts = {}, {}
    for name, code_i, code_q in model_params.CODE_SETS:
        volts_i = model_params.open_circuit(loads, cells, code_i, "i")
        volts_q = model_params.open_circuit(loads, cells, code_q, "q")
        open_volts[name, "i"], open_volts[name, "q"] = volts_i, volts_q
        phasor = sum_pole * (2 / math.pi * (truth["k_i"] * volts_i + 1j * truth["k_q"] * volts_q) + truth["carrier"])
        phasor *= reference_turn
        summed = np.real(phasor * np.exp(2j * math.pi * LO * time)) + 0.1 * np.cos(6 * math.pi * LO * time)
        output = buffer_gain * np.real(phasor * 1j * np.exp(2j * math.pi * LO * time))
        waves = {"time": time, "v(xdut.sump)": 0.25 + summed / 2, "v(xdut.sumn)": 0.25 - summed / 2,
                 "v(outp)": 1.0 + output / 2, "v(outn)": 1.0 - output / 2}
        records[name] = model_params.record_figures(waves)
    return records, open_volts


def test_extraction_gives_back_a_known_chip():
    truth = {"unit_i": 4.0e-6, "unit_q": 4.08e-6, "skew": 0.02,
             "k_i": 0.9 * cmath.exp(0.7j), "k_q": 0.88 * cmath.exp(0.72j), "carrier": 0.004 * cmath.exp(-1.1j)}
    records, open_volts = synthetic_records(truth, 840e6, 0.85, cmath.exp(0.3j))
    params = model_params.extract(records, open_volts, 97e6, 98e6, 840e6)

    # DAC steps and offsets
    assert params["V_LSB_Q"] == pytest.approx(2 * 127 * 4.08e-6 * 1000 / 127, rel=1e-9)
    assert params["V_LSB_I"] * 127 == pytest.approx(2 * (127 + 0.02 * 16) * 4.0e-6 * 1000, rel=1e-9)
    assert params["V_OS_Q"] == pytest.approx(0.0, abs=1e-12)
    assert params["V_OS_I"] != pytest.approx(0.0, abs=1e-6)

    # Path gains and carrier, every phase referred to the I path
    turn = cmath.exp(-0.7j)
    assert complex(params["K_I_RE"], params["K_I_IM"]) == pytest.approx(0.9, abs=1e-4)
    assert complex(params["K_Q_RE"], params["K_Q_IM"]) == pytest.approx(truth["k_q"] * turn, abs=1e-4)
    assert complex(params["CARRIER_RE"], params["CARRIER_IM"]) == pytest.approx(truth["carrier"] * turn, abs=1e-6)
    assert params["G_BUF"] == pytest.approx(0.85, rel=1e-4)
    assert params["F_SUM"] == 840e6

    figures = model_params.summary(params)
    assert figures["path_gain_err_pct"] == pytest.approx(100 * (0.88 / 0.9 - 1), abs=1e-3)
    assert figures["iq_phase_err_deg"] == pytest.approx(math.degrees(0.02), abs=1e-3)
    dac_ratio = 4.08 * 127 / (4.0 * (127 + 0.02 * 16))
    assert figures["dac_gain_err_pct"] == pytest.approx(100 * (dac_ratio - 1), abs=1e-3)
    assert figures["iq_gain_err_pct"] == pytest.approx(100 * (dac_ratio * 0.88 / 0.9 - 1), abs=1e-3)


def test_a_reversed_dac_is_refused():
    truth = {"unit_i": 4.0e-6, "unit_q": 4.0e-6, "skew": 0.0, "k_i": 0.9, "k_q": 0.9, "carrier": 0.0}
    records, open_volts = synthetic_records(truth, 840e6, 0.85, 1.0)
    open_volts["q_high", "q"], open_volts["q_low", "q"] = open_volts["q_low", "q"], open_volts["q_high", "q"]
    with pytest.raises(model_params.ParameterError):
        model_params.extract(records, open_volts, 97e6, 98e6, 840e6)
    del records["mid"]
    with pytest.raises(model_params.ParameterError):
        model_params.extract(records, open_volts, 97e6, 98e6, 840e6)


def test_operating_point_lines(tmp_path):
    lines = [f"r_{node} = 1000.5" for node in model_params.DAC_NODES]
    for name, _, _ in model_params.CODE_SETS:
        for dac in model_params.DACS:
            lines += [f"cell {name} {dac} {cell} = {units * 4e-6}" for cell, units in UNITS.items()]
    for name in [name for name, _, _ in model_params.CODE_SETS] + ["trim"]:
        lines += [f"dac {name} i = 0.01", f"dac {name} q = -0.02"]
    path = tmp_path / "params.log"
    path.write_text("\n".join(lines) + "\n")
    loads, cells, pairs = model_params.read_operating(str(path))
    assert pairs["trim", "q"] == -0.02
    assert loads["dac_qn"] == 1000.5
    assert cells["q_low"]["xdacq"]["b3"] == pytest.approx(32e-6)

    # A missing DAC voltage fails, and so does a missing cell
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_operating(str(path))
    path.write_text("\n".join(line for line in lines if line != lines[-20]) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_operating(str(path))


def test_trim_steps_scale_the_open_circuit_lsb():
    # Loaded full scale 0.4 V over 127 LSB; 16 trim codes move 0.4/127 V, one LSB, so a code is LSB/16
    pairs = {("i_high", "i"): 0.2, ("i_low", "i"): -0.2, ("q_high", "q"): 0.25, ("q_low", "q"): -0.25,
             ("mid", "i"): 0.001, ("mid", "q"): -0.002, ("trim", "i"): 0.001 + 0.4 / 127, ("trim", "q"): -0.002 - 0.5 / 127}
    steps = model_params.trim_steps(pairs, 8e-3, 9e-3)
    assert steps["TRIM_I"] == pytest.approx(8e-3 / 16)
    assert steps["TRIM_Q"] == pytest.approx(-9e-3 / 16)
    pairs["i_high", "i"] = -0.3
    with pytest.raises(model_params.ParameterError):
        model_params.trim_steps(pairs, 8e-3, 9e-3)


def test_circuit_detector_reads_the_carrier_phase_against_the_lo():
    vdd = 1.8
    time = np.arange(0, model_params.STOP_S + 5e-12, 5e-12)
    lo_i = np.where(np.cos(2 * math.pi * LO * time) > 0, vdd, 0.0)
    lo_q = np.where(np.cos(2 * math.pi * LO * time + math.pi / 2) > 0, vdd, 0.0)
    records = []
    for sign in (1, -1):
        output = sign * 0.01 * np.cos(2 * math.pi * LO * time + 0.5)
        records.append({"time": time, "v(outp)": 1.0 + output / 2, "v(outn)": 1.0 - output / 2,
                        f"v(xdut.{model_params.DETECTOR_LO[0]})": lo_i, f"v(xdut.{model_params.DETECTOR_LO[1]})": lo_q})
    pair = model_params.circuit_detector(records, vdd)
    assert cmath.phase(pair) == pytest.approx(0.5, abs=0.01)
    assert abs(pair) == pytest.approx(2 / math.pi * 0.02, rel=0.01)
    del records[0][f"v(xdut.{model_params.DETECTOR_LO[1]})"]
    with pytest.raises(spectrum.MeasureError):
        model_params.circuit_detector(records, vdd)


def test_tone_levels_take_one_whole_lo_period():
    """A staircase of the tone's I codes at 7 mV a code, with a 5 mV ripple at 400 MHz and a 0.2 mV
    step of offset held for 1 ns after each update: the levels are the codes and the dynamic offset
    is the step's share of the period."""
    import codes
    tone = [code[0] - 63.5 for code in codes.tone_codes()]
    start, stop = model_params.TONE_WINDOW
    updates = np.array([start + 0.3125e-9 + n * model_params.TONE_PERIOD for n in range(9)])
    # Each update falls on a point of the record, and the new code starts just after it
    time = np.arange(0, 17600) * 6.25e-12
    value = np.full_like(time, 7e-3 * tone[-1])
    for n, update in enumerate(updates):
        later = time > update + 1e-15
        value[later] = 7e-3 * tone[n % len(tone)]
        value[later & (time < update + 1e-9)] += 0.2e-3
    value += 5e-3 * np.sin(2 * np.pi * LO * time)
    levels, dynamic = model_params.tone_path(time, value, updates, (start, stop))
    # The window's first level holds the code before the first update, the tone's last
    expected = 7e-3 * np.roll(np.array(tone), 1)
    assert np.max(np.abs(levels - expected)) < 0.02e-3
    assert dynamic == pytest.approx(0.2e-3 * 1e-9 / model_params.TONE_PERIOD, abs=0.005e-3)
