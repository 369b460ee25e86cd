"""Known-answer tests of the QPSK codes and the EVM receiver."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import qpsk  # noqa: E402

FC = 400e6
PERIOD = 10e-9
STEP = 156.25e-12
GAIN = 0.21 * np.exp(2.3j)


@pytest.fixture(scope="module")
def transmission():
    return qpsk.transmit_codes()


def held_record(baseband, delay, gain=GAIN, extra=20):
    """Each sample held for one DAC period from the delay on, on the carrier, sampled mid-step."""
    time = (np.arange((len(baseband) + extra) * 64) + 0.5) * STEP
    index = np.floor((time - delay) / PERIOD).astype(int)
    inside = (index >= 0) & (index < len(baseband))
    held = np.where(inside, baseband[np.clip(index, 0, len(baseband) - 1)], 0)
    return time, np.real(gain * held * np.exp(2j * math.pi * FC * time))


def measure(transmission, baseband, delay=3.4e-9, gain=GAIN):
    time, output = held_record(baseband, delay, gain)
    return qpsk.evm_percent(time, output, transmission.symbols, transmission.evaluated)


def middle_rms(transmission):
    centre = qpsk.SPAN_SYMBOLS * qpsk.SAMPLES_PER_SYMBOL // 2
    first = qpsk.SAMPLES_PER_SYMBOL * transmission.evaluated[0] + centre
    last = qpsk.SAMPLES_PER_SYMBOL * transmission.evaluated[-1] + centre
    return math.sqrt(np.mean(np.abs(transmission.baseband[first:last]) ** 2))


def test_symbols_are_pi4_shift_qpsk(transmission):
    symbols = transmission.symbols
    assert np.allclose(np.abs(symbols), 1.0)

    # Every step is an odd multiple of pi/4, and all four occur
    steps = np.angle(symbols[1:] / symbols[:-1]) / (math.pi / 4)
    assert np.allclose(steps, np.round(steps), atol=1e-9)
    assert set(np.round(steps).astype(int)) == {-3, -1, 1, 3}

    # Consecutive symbols alternate between the two QPSK sets
    octants = np.round(np.angle(symbols) / (math.pi / 4)).astype(int)
    assert np.all(octants[0::2] % 2 == 1)
    assert np.all(octants[1::2] % 2 == 0)
    assert len(transmission.evaluated) == 256


def test_phase_steps_are_gray_coded():
    assert np.allclose(qpsk.pi4_symbols([[0, 0]]), np.exp(1j * math.pi / 4))
    assert np.allclose(qpsk.pi4_symbols([[0, 1]]), np.exp(3j * math.pi / 4))
    assert np.allclose(qpsk.pi4_symbols([[1, 1]]), np.exp(-3j * math.pi / 4))
    assert np.allclose(qpsk.pi4_symbols([[1, 0]]), np.exp(-1j * math.pi / 4))

    # Steps pi/2 apart differ in one bit
    for bits, step in qpsk.PHASE_STEPS.items():
        for other, other_step in qpsk.PHASE_STEPS.items():
            if (step - other_step) % 8 in (2, 6):
                assert sum(a != b for a, b in zip(bits, other)) == 1


def test_seed_fixes_the_sequence(transmission):
    again = qpsk.transmit_codes()
    other = qpsk.transmit_codes(seed=qpsk.SEED + 1)
    assert np.array_equal(again.codes, transmission.codes)
    assert not np.array_equal(other.codes, transmission.codes)


def test_codes_fill_the_seven_bit_range(transmission):
    codes = transmission.codes
    assert codes.min() >= 0 and codes.max() <= 127
    assert codes.min() == 0 or codes.max() == 127
    for path in (0, 1):
        assert codes[:, path].max() - codes[:, path].min() >= 110
    shaped = qpsk.MID_CODE + transmission.scale * np.column_stack([transmission.baseband.real,
                                                                   transmission.baseband.imag])
    assert np.max(np.abs(codes - shaped)) <= 0.5 + 1e-9


def test_filter_cascade_is_raised_cosine():
    taps = qpsk.root_raised_cosine()
    cascade = np.convolve(taps, taps)
    centre = len(cascade) // 2
    assert cascade[centre] == pytest.approx(1.0, abs=1e-9)
    others = np.delete(cascade[centre % 10::10], centre // 10)
    assert np.max(np.abs(others)) < 1e-3

    # Flat to 2.5 MHz, half power at the 5 MHz Nyquist edge, stopped above 7.5 MHz
    def power(frequency):
        turns = np.exp(-2j * math.pi * frequency / qpsk.SAMPLE_HZ * np.arange(len(taps)))
        return abs(np.sum(taps * turns)) ** 2

    assert power(2e6) == pytest.approx(power(0.0), rel=0.01)
    assert power(5e6) == pytest.approx(power(0.0) / 2, rel=0.02)
    assert power(8e6) < 0.002 * power(0.0)


@pytest.mark.parametrize("delay", [3.4e-9, 27.0e-9])
def test_ideal_record_and_its_delay(transmission, delay):
    result = measure(transmission, transmission.baseband, delay)
    print(f"ideal record, delay {1e9 * delay:.1f} ns: EVM {result.evm_pct:.3f}%, "
          f"found {1e9 * result.delay:.3f} ns")
    assert result.evm_pct < 0.5
    assert result.delay == pytest.approx(delay, abs=STEP)
    assert len(result.points) == len(transmission.evaluated)
    assert np.max(np.abs(result.points - transmission.symbols[transmission.evaluated])) < 0.02


def test_seven_bit_codes(transmission):
    codes = transmission.codes - qpsk.MID_CODE
    result = measure(transmission, (codes[:, 0] + 1j * codes[:, 1]) / transmission.scale)
    print(f"7-bit codes: EVM {result.evm_pct:.3f}%")
    assert 0.05 < result.evm_pct < 1.0


@pytest.mark.parametrize("path, error", [("Q", 0.1), ("Q", -0.1), ("I", 0.1)])
def test_gain_imbalance(transmission, path, error):
    # I + jQ(1 + e) is (1 + e/2) s - (e/2) s*, and the conjugate term is uncorrelated with s
    baseband = transmission.baseband
    if path == "Q":
        skewed = baseband.real + 1j * (1 + error) * baseband.imag
    else:
        skewed = (1 + error) * baseband.real + 1j * baseband.imag
    expected = 100 * abs(error / 2) / (1 + error / 2)
    result = measure(transmission, skewed)
    print(f"{path} gain {error:+.0%}: EVM {result.evm_pct:.3f}%, analysis {expected:.3f}%")
    assert result.evm_pct == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("degrees", [2.0, -2.0])
def test_quadrature_phase_error(transmission, degrees):
    # Q on a carrier 90 degrees + phi from I leaves sin(phi/2) of s* after the gain fit
    phi = math.radians(degrees)
    baseband = transmission.baseband
    skewed = baseband.real + 1j * np.exp(1j * phi) * baseband.imag
    expected = 100 * abs(math.sin(phi / 2))
    result = measure(transmission, skewed)
    print(f"phase {degrees:+.0f} deg: EVM {result.evm_pct:.3f}%, analysis {expected:.3f}%")
    assert result.evm_pct == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("ratio, angle", [(0.05, 0.0), (0.05, 2.0), (0.1, -1.0)])
def test_origin_offset_is_not_removed(transmission, ratio, angle):
    offset = ratio * middle_rms(transmission) * np.exp(1j * angle)
    result = measure(transmission, transmission.baseband + offset)
    print(f"origin offset {ratio:.0%} of RMS: EVM {result.evm_pct:.3f}%")
    assert result.evm_pct == pytest.approx(100 * ratio, abs=0.25)


def test_lower_sideband_reads_large(transmission):
    result = measure(transmission, np.conj(transmission.baseband))
    print(f"lower sideband: EVM {result.evm_pct:.1f}%")
    assert result.evm_pct > 70


def bad_inputs(transmission):
    time, output = held_record(transmission.baseband, 3.4e-9)
    symbols, evaluated = transmission.symbols, transmission.evaluated
    garbled = output.copy()
    garbled[1000] = np.nan
    late = time.copy()
    late[500] = np.inf
    uneven = time.copy()
    uneven[500:] += 0.3 * STEP
    return {
        "missing output": (time, None, symbols, evaluated),
        "missing reference": (time, output, None, evaluated),
        "empty record": (time[:0], output[:0], symbols, evaluated),
        "lengths differ": (time, output[:-1], symbols, evaluated),
        "not finite": (time, garbled, symbols, evaluated),
        "time not finite": (late, output, symbols, evaluated),
        "two columns": (time, np.column_stack([output, output]), symbols, evaluated),
        "too short": (time[:len(time) // 2], output[:len(time) // 2], symbols, evaluated),
        "uneven time": (uneven, output, symbols, evaluated),
        "period not whole": (time * 1.01, output, symbols, evaluated),
        "too coarse": (time[::8], output[::8], symbols, evaluated),
        "flat output": (time, np.zeros_like(output), symbols, evaluated),
        "empty reference": (time, output, symbols[:0], evaluated[:0]),
        "index outside": (time, output, symbols[:100], evaluated),
        "index repeats": (time, output, symbols, np.concatenate([evaluated, evaluated[:1]])),
        "zero reference": (time, output, np.zeros_like(symbols), evaluated),
    }


def test_bad_inputs_raise(transmission):
    for name, arguments in bad_inputs(transmission).items():
        with pytest.raises(qpsk.MeasureError) as caught:
            qpsk.evm_percent(*arguments)
        print(f"{name}: {caught.value}")


def test_command_line(tmp_path, capsys):
    short = qpsk.transmit_codes(symbols=32)
    codes_file = tmp_path / "codes.txt"
    assert qpsk.main(["codes", str(codes_file), "--symbols", "32"]) == 0
    written = np.loadtxt(codes_file, dtype=int)
    assert np.array_equal(written, short.codes)

    # Record of the written codes, 12 ns late
    codes = written - qpsk.MID_CODE
    time, output = held_record((codes[:, 0] + 1j * codes[:, 1]) / short.scale, 12e-9)
    record = tmp_path / "record.txt"
    with open(record, "w") as handle:
        handle.write("time v\n")
        handle.writelines(f"{t:.7e} {v:.7e}\n" for t, v in zip(time, output))
    points = tmp_path / "points.txt"
    capsys.readouterr()
    assert qpsk.main(["evm", str(record), "--symbols", "32", "--points", str(points), "--prefix", "qpsk_"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["qpsk_evm_pct"]) < 1.0
    assert float(figures["qpsk_delay_ns"]) == pytest.approx(12.0, abs=0.16)
    assert np.loadtxt(points).shape == (32, 2)


def test_command_line_bad_record(tmp_path):
    assert qpsk.main(["evm", str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v\n0 1\n1e-10 x\n")
    assert qpsk.main(["evm", str(garbled)]) == 1
    wide = tmp_path / "wide.txt"
    wide.write_text("0 1 2\n1e-10 1 2\n")
    assert qpsk.main(["evm", str(wide)]) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("time v\n")
    assert qpsk.main(["evm", str(empty)]) == 1
