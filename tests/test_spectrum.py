"""Known-answer tests of the spectrum, settling and duty measurements."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import spectrum  # noqa: E402

START, STOP = 30e-9, 110e-9
FC, FB = 400e6, 12.5e6


def uneven_time():
    """Simulator-like time points, denser in some places."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 4e-12, size=60000)
    return np.concatenate([[0.0], np.cumsum(steps)])


def modulated(time, wanted, image, carrier, wanted_phase=0.3):
    return (wanted * np.cos(2 * math.pi * (FC + FB) * time + wanted_phase)
            + image * np.cos(2 * math.pi * (FC - FB) * time + 1.1)
            + carrier * np.cos(2 * math.pi * FC * time - 0.7)
            + 0.05)


def test_known_sideband_image_and_carrier():
    time = uneven_time()
    signal = modulated(time, 0.200, 0.002, 0.2 * 10 ** (-30 / 20))
    figures = spectrum.ssb_figures(time, signal, START, STOP)
    assert figures["ssb_mv"] == pytest.approx(200.0, abs=0.2)
    assert figures["image_rejection_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["carrier_leakage_dbc"] == pytest.approx(-30.0, abs=0.1)


def test_swapped_sideband_reads_negative_rejection():
    time = uneven_time()
    signal = modulated(time, 0.002, 0.200, 0.0)
    figures = spectrum.ssb_figures(time, signal, START, STOP)
    assert figures["image_rejection_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["ssb_mv"] == pytest.approx(2.0, abs=0.05)


def test_amplitude_is_peak_not_rms_or_double():
    time = uneven_time()
    figures = spectrum.ssb_figures(time, modulated(time, 0.120, 0.0, 0.0), START, STOP)
    assert figures["ssb_mv"] == pytest.approx(120.0, rel=0.002)


def test_phasor_phase_follows_window_start():
    time = uneven_time()
    value = np.cos(2 * math.pi * FC * (time - START) + 0.5)
    result = spectrum.phasor(time, value, FC, START, STOP)
    assert abs(result) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.5, abs=2e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(spectrum.MeasureError):
        spectrum.ssb_figures(time, np.sin(time), START, STOP)


def test_frequency_not_periodic_in_window_fails():
    time = uneven_time()
    with pytest.raises(spectrum.MeasureError):
        spectrum.phasor(time, np.sin(time), 401e6, START, STOP)


def test_settling_time_of_exponential():
    time = np.linspace(0, 200e-9, 200001)
    value = 1.0 - np.exp(-time / 10e-9)
    # 1 mV from a 1 V step is ln(1000) time constants
    expected = 10e-9 * math.log(1000) - 5e-9
    assert spectrum.settling_time(time, value, 1e-3, 5e-9) == pytest.approx(expected, rel=0.01)


def test_settling_time_of_falling_line():
    time = np.linspace(0, 200e-9, 200001)
    value = 0.5 + 0.8 * np.exp(-time / 20e-9)
    expected = 20e-9 * math.log(800)
    assert spectrum.settling_time(time, value, 1e-3, 0.0) == pytest.approx(expected, rel=0.01)


def trapezoid_clock(time, period, duty, edge):
    """A clock with linear edges whose mid-swing high time is duty times the period."""
    phase = (time % period) / period
    rise, high = edge / period, duty
    level = np.clip(np.minimum((phase + rise / 2) / rise, (high + rise / 2 - phase) / rise), 0, 1)
    return 1.8 * np.where(phase > 1 - rise / 2, (phase - 1 + rise / 2) / rise, level)


def test_duty_cycle_of_uneven_clock():
    time = np.sort(np.random.default_rng(3).uniform(0, 100e-9, 300000))
    for duty in (0.4975, 0.5, 0.5025):
        value = trapezoid_clock(time, 1.25e-9, duty, 50e-12)
        measured = spectrum.duty_cycle(time, value, 0.9, 20e-9, 100e-9)
        assert measured == pytest.approx(duty, abs=0.0001)
        assert spectrum.duty_cycle(time, 1.8 - value, 0.9, 20e-9, 100e-9) == pytest.approx(1 - duty, abs=0.0001)


def test_duty_cycle_needs_whole_periods():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(spectrum.MeasureError):
        spectrum.duty_cycle(time, trapezoid_clock(time, 1.25e-9, 0.5, 50e-12), 0.9, 0.1e-9, 1.2e-9)


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return str(path)


def test_reads_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(outp) v(outn)\n 0 1 2\n 1e-9 3 4\n")
    waves = spectrum.read_wrdata(path)
    assert list(waves) == ["time", "v(outp)", "v(outn)"]
    assert waves["v(outn)"][1] == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(str(tmp_path / "none.dat"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(write(tmp_path, " time v(outp)\n 0 1\n 1e-9 x\n"))
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(write(tmp_path, " time v(outp)\n 0 1 5\n"))
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(write(tmp_path, " time v(outp)\n 0 nan\n"))


def test_command_line_prints_figures(tmp_path, capsys):
    time = uneven_time()[::4]
    signal = modulated(time, 0.150, 0.0015, 0.0015)
    rows = "\n".join(f"{t:.6e} {s / 2:.9e} {-s / 2:.9e}" for t, s in zip(time, signal))
    path = write(tmp_path, " time v(outp) v(outn)\n" + rows + "\n")
    assert spectrum.main(["ssb", path, "--start", str(START), "--stop", str(STOP)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["ssb_mv"]) == pytest.approx(150.0, abs=0.3)
    assert float(figures["image_rejection_db"]) == pytest.approx(40.0, abs=0.2)


def test_command_line_fails_on_missing_column(tmp_path):
    path = write(tmp_path, " time v(outp)\n 0 1\n 1e-9 2\n")
    assert spectrum.main(["ssb", path, "--start", "0", "--stop", "1e-9"]) == 1


def test_settle_reference_follows_supply_ramp(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 100e-9, 100001)
    value = 0.6 * (1 - np.exp(-time / 5e-9))
    rows = "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time[::10], value[::10]))
    path = write(tmp_path, " time v(xdut.vbp)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert spectrum.main(["settle", path, "--ramp", "5e-9", "--nodes", "xdut.vbp"]) == 0
    settle = float(capsys.readouterr().out.split(" = ")[1])
    # 1 mV of 0.6 V is ln(600) time constants, counted from 4.5 ns
    assert settle == pytest.approx(5 * math.log(600) - 4.5, abs=0.05)


def test_running_mean_removes_periodic_ripple():
    time = np.linspace(0, 100e-9, 50001)
    value = 0.5 + 0.02 * np.sin(2 * math.pi * 400e6 * time)
    grid, mean = spectrum.running_mean(time, value, 10e-9)
    assert grid[0] == pytest.approx(5e-9, abs=1e-11)
    assert np.max(np.abs(mean - 0.5)) < 1e-4


def test_settling_of_rippled_line_after_averaging():
    time = np.linspace(0, 200e-9, 400001)
    value = 0.6 - 0.1 * np.exp(-time / 8e-9) + 0.01 * np.sin(2 * math.pi * 400e6 * time)
    assert spectrum.settling_time(time, value, 1e-3, 0.0) > 190e-9
    grid, mean = spectrum.running_mean(time, value, 10e-9)
    # A centred 10 ns mean of an 8 ns exponential reads sinh(x)/x = 1.066 times its value
    settle = spectrum.settling_time(grid, mean, 1e-3, 0.0)
    assert settle == pytest.approx(8e-9 * math.log(100 * 1.066), abs=0.3e-9)


def staircase(time, volts, codes_list, delay=0.3e-9):
    """A DAC's differential output for the tone codes, held for each 10 ns sample."""
    index = np.floor((time - delay) / 10e-9).astype(int) % len(codes_list)
    return volts * (np.array(codes_list, dtype=float)[index] - 63.5) / 63.5


def square_lo(time, phase_deg, edge=20e-12):
    """A differential LO of +-1.8 V with soft edges, phase referred to time zero."""
    argument = 2 * math.pi * FC * time + math.radians(phase_deg)
    return 1.8 * np.tanh(np.cos(argument) / (2 * math.pi * FC * edge))


def balance_record(time, swing_error=0.0, iq_phase=0.0, lo_phase=0.0, volts=0.4):
    """DAC and LO differentials of an ideal modulator whose Q path has the given errors."""
    dac_i = volts * np.cos(2 * math.pi * FB * time + 0.4)
    dac_q = (1 + swing_error) * volts * np.sin(2 * math.pi * FB * time + 0.4 + math.radians(iq_phase))
    lo_i = np.cos(2 * math.pi * FC * time + 1.0)
    lo_q = np.cos(2 * math.pi * FC * time + 1.0 + math.radians(90 + lo_phase))
    return dac_i, dac_q, lo_i, lo_q


def test_balance_of_a_matched_modulator():
    time = uneven_time()
    figures = spectrum.balance_figures(time, *balance_record(time), START, STOP)
    assert figures["iq_swing_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_phase_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["lo_phase_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["image_pred_db"] > 70


def test_balance_errors_keep_their_sign():
    time = uneven_time()
    for swing, iq, lo in ((0.03, 1.5, -0.7), (-0.03, -1.5, 0.7)):
        figures = spectrum.balance_figures(time, *balance_record(time, swing, iq, lo), START, STOP)
        assert figures["iq_swing_err_pct"] == pytest.approx(100 * swing, abs=0.01)
        assert figures["iq_phase_err_deg"] == pytest.approx(iq, abs=0.01)
        assert figures["lo_phase_err_deg"] == pytest.approx(lo, abs=0.01)


def test_predicted_image_matches_the_modulated_output():
    # Signs matter: the image follows the LO phase error less the baseband one
    time = uneven_time()
    for swing, iq, lo in ((0.02, 1.0, -0.5), (0.02, 1.0, 0.5), (-0.01, -0.8, -2.0), (0.0, 0.6, -0.6)):
        dac_i, dac_q, lo_i, lo_q = balance_record(time, swing, iq, lo)
        output = dac_i * lo_i + dac_q * lo_q
        measured = spectrum.ssb_figures(time, output, START, STOP)["image_rejection_db"]
        predicted = spectrum.balance_figures(time, dac_i, dac_q, lo_i, lo_q, START, STOP)["image_pred_db"]
        assert predicted == pytest.approx(measured, abs=0.15)

    # Equal phase errors in both places rotate the wanted sideband and leave no image
    dac_i, dac_q, lo_i, lo_q = balance_record(time, 0.0, 0.6, 0.6)
    measured = spectrum.ssb_figures(time, dac_i * lo_i + dac_q * lo_q, START, STOP)["image_rejection_db"]
    assert measured > 80
    assert spectrum.balance_figures(time, dac_i, dac_q, lo_i, lo_q, START, STOP)["image_pred_db"] > 80


def test_swapped_paths_read_half_a_turn():
    time = uneven_time()
    dac_i, dac_q, lo_i, lo_q = balance_record(time)
    swapped = spectrum.balance_figures(time, dac_q, dac_i, lo_i, lo_q, START, STOP)
    assert abs(swapped["iq_phase_err_deg"]) == pytest.approx(180.0, abs=0.01)
    assert swapped["image_pred_db"] < 0
    swapped = spectrum.balance_figures(time, dac_i, dac_q, lo_q, lo_i, START, STOP)
    assert abs(swapped["lo_phase_err_deg"]) == pytest.approx(180.0, abs=0.01)
    inverted = spectrum.balance_figures(time, dac_i, -dac_q, lo_i, lo_q, START, STOP)
    assert abs(inverted["iq_phase_err_deg"]) == pytest.approx(180.0, abs=0.01)


def test_square_lo_reads_its_fundamental_phase():
    time = uneven_time()
    dac_i, dac_q, _, _ = balance_record(time)
    figures = spectrum.balance_figures(time, dac_i, dac_q, square_lo(time, 30.0), square_lo(time, 120.7),
                                       START, STOP)
    assert figures["lo_phase_err_deg"] == pytest.approx(0.7, abs=0.02)


def test_dac_swing_refers_the_staircase_to_full_scale():
    time = uneven_time()
    tone = codes.tone_codes()
    dac_i = staircase(time, 0.4, [i for i, _ in tone])
    dac_q = staircase(time, 0.4, [q for _, q in tone])
    lo_i, lo_q = square_lo(time, 0.0), square_lo(time, 90.0)
    figures = spectrum.balance_figures(time, dac_i, dac_q, lo_i, lo_q, START, STOP)
    assert figures["dac_swing_mv"] == pytest.approx(400.0, rel=0.001)
    assert figures["iq_swing_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_phase_err_deg"] == pytest.approx(0.0, abs=0.01)
    half = spectrum.balance_figures(time, dac_i / 2, dac_q, lo_i, lo_q, START, STOP)
    assert half["dac_swing_mv"] == pytest.approx(300.0, rel=0.001)
    assert half["iq_swing_err_pct"] == pytest.approx(100.0, abs=0.05)


def test_code_fundamental_of_the_rounded_tone():
    assert spectrum.code_fundamental() == pytest.approx(63.5, rel=0.01)
    assert spectrum.code_fundamental() != pytest.approx(63.5, rel=1e-5)


def test_wrap_degrees():
    assert spectrum.wrap_degrees(180.0) == 180.0
    assert spectrum.wrap_degrees(-180.0) == 180.0
    assert spectrum.wrap_degrees(190.0) == pytest.approx(-170.0)
    assert spectrum.wrap_degrees(-190.0) == pytest.approx(170.0)
    assert spectrum.wrap_degrees(-90.0) == -90.0
    assert spectrum.wrap_degrees(719.0) == pytest.approx(-1.0)


def test_balance_without_a_tone_fails():
    time = uneven_time()
    dac_i, dac_q, lo_i, lo_q = balance_record(time)
    with pytest.raises(spectrum.MeasureError):
        spectrum.balance_figures(time, dac_i, 0 * dac_q, lo_i, lo_q, START, STOP)
    with pytest.raises(spectrum.MeasureError):
        spectrum.balance_figures(time, dac_i, dac_q, lo_i, 0 * lo_q, START, STOP)


def balance_file(tmp_path, names, record):
    time = np.arange(0, 120e-9, 10e-12)
    columns = dict(zip(names, record(time)))
    header = " time " + " ".join(f"v({name})" for name in columns)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row)
                     for row in zip(time, *columns.values()))
    return write(tmp_path, header + "\n" + rows + "\n")


def node_record(swing_error, iq_phase, lo_phase):
    def record(time):
        dac_i, dac_q, lo_i, lo_q = balance_record(time, swing_error, iq_phase, lo_phase)
        return (0.25 + dac_i / 2, 0.25 - dac_i / 2, 0.25 + dac_q / 2, 0.25 - dac_q / 2,
                0.9 + lo_i / 2, 0.9 - lo_i / 2, 0.9 + lo_q / 2, 0.9 - lo_q / 2)
    return record


def test_command_line_prints_balance(tmp_path, capsys):
    names = spectrum.DAC_NODES + spectrum.LO_NODES
    path = balance_file(tmp_path, names, node_record(0.025, -1.2, 0.4))
    assert spectrum.main(["balance", path, "--start", str(START), "--stop", str(STOP)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert sorted(figures) == ["dac_swing_mv", "image_pred_db", "iq_phase_err_deg", "iq_swing_err_pct",
                               "lo_phase_err_deg"]
    assert float(figures["iq_swing_err_pct"]) == pytest.approx(2.5, abs=0.02)
    assert float(figures["iq_phase_err_deg"]) == pytest.approx(-1.2, abs=0.02)
    assert float(figures["lo_phase_err_deg"]) == pytest.approx(0.4, abs=0.02)


def test_command_line_balance_fails_on_missing_column(tmp_path):
    names = spectrum.DAC_NODES + spectrum.LO_NODES
    for missing in range(len(names)):
        kept = names[:missing] + names[missing + 1:]
        record = node_record(0.0, 0.0, 0.0)
        path = balance_file(tmp_path, kept, lambda time: [wave for index, wave in enumerate(record(time))
                                                           if index != missing])
        assert spectrum.main(["balance", path, "--start", str(START), "--stop", str(STOP)]) == 1


def staircase_with_glitches(time, area_up, area_down, period=10e-9, delay=0.3125e-9, settle_tau=0.3e-9):
    """Tone staircase with an exponential glitch of a given area after each rising and falling step.

    The rounded tone holds two codes for two slots, so a period has three rising and three falling steps.
    """
    steps = np.array(codes.tone_codes(), dtype=float)[:, 0] - 63.5
    slot = np.floor((time - delay) / period).astype(int)
    level = 1e-3 * steps[slot % len(steps)]
    since = time - delay - slot * period
    change = steps[slot % len(steps)] - steps[(slot - 1) % len(steps)]
    area = np.where(change > 0, area_up, np.where(change < 0, area_down, 0.0))
    return level + area / settle_tau * np.exp(-since / settle_tau)


def test_dynamic_offset_of_glitch_area():
    time = uneven_time()[:55000] * 2
    updates = 0.3125e-9 + 10e-9 * np.arange(12)
    value = staircase_with_glitches(time, 2e-12, 2e-12)

    # A glitch of 2 pVs at each of the 6 steps over 80 ns adds 0.15 mV to the mean
    offset = spectrum.dynamic_offset(time, value, updates, 20e-9, 100e-9)
    assert offset == pytest.approx(0.15e-3, rel=0.02)


def test_dynamic_offset_keeps_the_sign_of_unequal_glitches():
    time = uneven_time()[:55000] * 2
    updates = 0.3125e-9 + 10e-9 * np.arange(12)
    up_heavy = spectrum.dynamic_offset(time, staircase_with_glitches(time, 3e-12, -1e-12), updates, 20e-9, 100e-9)
    down_heavy = spectrum.dynamic_offset(time, staircase_with_glitches(time, -1e-12, 3e-12), updates, 20e-9, 100e-9)

    # Three rising and three falling steps in one tone period, so either way the mean moves by 0.075 mV
    assert up_heavy == pytest.approx(0.075e-3, rel=0.03)
    assert down_heavy == pytest.approx(0.075e-3, rel=0.03)
    assert spectrum.dynamic_offset(time, -staircase_with_glitches(time, 2e-12, 2e-12), updates,
                                   20e-9, 100e-9) == pytest.approx(-0.15e-3, rel=0.02)


def test_dynamic_offset_of_a_clean_staircase_is_zero():
    time = uneven_time()[:55000] * 2
    updates = 0.3125e-9 + 10e-9 * np.arange(12)
    offset = spectrum.dynamic_offset(time, staircase_with_glitches(time, 0.0, 0.0), updates, 20e-9, 100e-9)
    assert abs(offset) < 2e-6


def test_dynamic_offset_settled_level_taken_before_the_update():
    time = uneven_time()[:55000] * 2
    value = staircase_with_glitches(time, 2e-12, 2e-12)

    # Updates given 4 ns late put each glitch inside a settled window: 0.15 - 12 pVs / 32 ns
    late = 4.3125e-9 + 10e-9 * np.arange(12)
    wrong = spectrum.dynamic_offset(time, value, late, 20e-9, 100e-9)
    assert wrong == pytest.approx(-0.225e-3, rel=0.05)


def test_dynamic_offset_needs_updates_and_record():
    time = uneven_time()[:55000] * 2
    value = staircase_with_glitches(time, 0.0, 0.0)
    with pytest.raises(spectrum.MeasureError):
        spectrum.dynamic_offset(time, value, [], 20e-9, 100e-9)
    with pytest.raises(spectrum.MeasureError):
        spectrum.dynamic_offset(time, value, [2e-9, 12e-9], 0.0, 100e-9)


def test_command_line_prints_dynamic_offset(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 110e-9, 22001)
    staircase = staircase_with_glitches(time, 2e-12, 2e-12)
    dclk = np.where(((time - 0.3125e-9) % 10e-9) < 5e-9, 1.8, 0.0)
    names = ["time"] + [f"v({node})" for node in spectrum.DAC_NODES] + ["v(dclk)"]
    columns = [time, 0.2 + staircase / 2, 0.2 - staircase / 2, 0.2 - staircase / 4, 0.2 + staircase / 4, dclk]
    path = tmp_path / "ssb.dat"
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert spectrum.main(["offset", str(path), "--start", "20e-9", "--stop", "100e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["dyn_offset_i_mv"]) == pytest.approx(0.15, rel=0.03)
    assert float(printed["dyn_offset_q_mv"]) == pytest.approx(-0.075, rel=0.03)
    assert spectrum.main(["offset", str(path), "--start", "20e-9", "--stop", "100e-9", "--clock", "clk"]) == 1


def test_command_line_dynamic_offset_takes_the_falling_edge(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 110e-9, 44001)

    # The cells update 5 ns after each DCLK rising edge, and each glitch decays over 1.2 ns
    staircase = staircase_with_glitches(time, 2e-12, 2e-12, delay=5.3125e-9, settle_tau=1.2e-9)
    dclk = np.where(((time - 0.3125e-9) % 10e-9) < 5e-9, 1.8, 0.0)
    names = ["time"] + [f"v({node})" for node in spectrum.DAC_NODES] + ["v(dclk)"]
    columns = [time, 0.2 + staircase / 2, 0.2 - staircase / 2, 0.2 + staircase / 2, 0.2 - staircase / 2, dclk]
    path = tmp_path / "ssb.dat"
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    window = ["--start", "20e-9", "--stop", "100e-9"]

    assert spectrum.main(["offset", str(path), "--edge", "fall"] + window) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["dyn_offset_i_mv"]) == pytest.approx(0.15, rel=0.05)

    # The rising edge puts each settled level 1 to 5 ns after an update, inside the glitch's tail
    assert spectrum.main(["offset", str(path), "--edge", "rise"] + window) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert abs(float(printed["dyn_offset_i_mv"])) < 0.05
