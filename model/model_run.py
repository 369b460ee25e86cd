#!/usr/bin/env python3
"""Icarus runs of the real-number modulator model driven by iqmod_logic."""
import argparse
import cmath
import collections
import math
import numbers
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spectrum  # noqa: E402
from codes import tone_codes  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "iqmod_model.sv")
LOGIC = os.path.join(ROOT, "rtl", "iqmod_logic.sv")
TESTBENCH = os.path.join(ROOT, "tb", "iqmod_model_tb.sv")
TOP = "iqmod_model_tb"
PERIOD_NS = 10.0
CARRIER_HZ = 400e6
BASEBAND_HZ = 12.5e6


CALIBRATION_FIGURES = ("cal_trim_i", "cal_trim_q", "cal_periods")
TRIM_MIN, TRIM_MAX = -32, 31
CAL_LIMIT = 2000

# The tone's figures are read over one tone period once the DAC and sum poles have settled
TONE_SETTLE_S = 100e-9
TONE_PERIOD_S = 80e-9
TONE_REPEATS = 3

# The detector's angle is read over whole LO periods once the poles have settled
DETECTOR_WINDOW_S = (100e-9, 160e-9)

Calibration = collections.namedtuple("Calibration", "trim_i trim_q periods time_s differential")


class ModelError(Exception):
    pass


def log(message):
    print(f"model_run: {message}", file=sys.stderr, flush=True)


def declared_parameters(path, module):
    """Real parameters and their defaults from a module header."""
    with open(path) as handle:
        text = handle.read()
    header = re.search(rf"\bmodule\s+{module}\s*#\s*\((.*?)\)\s*[(;]", text, re.S)
    if header is None:
        raise ModelError(f"{path}: no parameter list of module {module}")
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", header.group(1))
    if not found:
        raise ModelError(f"{path}: module {module} declares no real parameter")
    return {name: float(value) for name, value in found}


def model_parameters():
    """Model parameters with their defaults, which the testbench must mirror."""
    model = declared_parameters(MODEL, "iqmod_model")
    bench = declared_parameters(TESTBENCH, TOP)
    if set(model) != set(bench):
        raise ModelError(f"testbench parameters differ from the model's: {sorted(set(model) ^ set(bench))}")
    return model


def checked_parameters(params, defaults):
    unknown = sorted(set(params) - set(defaults))
    if unknown:
        raise ModelError(f"unknown model parameter {', '.join(unknown)}; known are {', '.join(defaults)}")
    values = dict(defaults)
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
        values[name] = float(value)
    return values


def checked_codes(codes):
    pairs = []
    for index, pair in enumerate(codes):
        try:
            code_i, code_q = pair
        except (TypeError, ValueError):
            raise ModelError(f"code {index} is not an (I, Q) pair: {pair!r}") from None
        for code in (code_i, code_q):
            if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or not 0 <= code <= 127:
                raise ModelError(f"code {index} = {pair!r} is not a pair of integers 0 to 127")
        pairs.append((int(code_i), int(code_q)))
    if not pairs:
        raise ModelError("no codes")
    return pairs


def run_checked(command, log_path, what):
    with open(log_path, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ModelError(f"{what} is not installed") from None
    if result.returncode != 0:
        with open(log_path) as handle:
            tail = "".join(handle.readlines()[-15:])
        raise ModelError(f"{what} exited with {result.returncode}, log {log_path}:\n{tail}")


def read_record(path, steps, step):
    """Read the testbench record and check that every step is there once, in order."""
    if not os.path.isfile(path):
        raise ModelError(f"no record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["time_s", "differential_v"]:
        raise ModelError(f"{path}: no header")
    if len(lines) != steps + 2 or lines[-1] != f"end {steps}":
        raise ModelError(f"{path}: {len(lines) - 1} lines after the header, {steps} steps and an end line expected")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:-1]])
    except ValueError:
        raise ModelError(f"{path}: a line that is not two numbers") from None
    if data.shape != (steps, 2):
        raise ModelError(f"{path}: a line that is not two numbers")
    if not np.all(np.isfinite(data)):
        first = int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])
        raise ModelError(f"{path}: output unknown (NaN) from {data[first, 0]:.6g} s")
    expected = (np.arange(steps) + 0.5) * step
    if np.max(np.abs(data[:, 0] - expected)) > 1e-3 * step:
        raise ModelError(f"{path}: times are not the model's update instants")
    return data[:, 0], data[:, 1]


def simulate(params, codes, workdir, stop_ns, plusargs=()):
    """Compile and run the model testbench, and return the record's step and the simulator log."""
    values = checked_parameters(params, model_parameters())
    pairs = checked_codes(codes)
    step = values["STEP"]
    if stop_ns is None:
        stop_ns = PERIOD_NS * len(pairs)
    if isinstance(stop_ns, bool) or not isinstance(stop_ns, numbers.Real) or not math.isfinite(stop_ns):
        raise ModelError(f"stop time {stop_ns!r} ns is not a finite number")
    steps = int(round(stop_ns * 1e-9 / step))
    if not steps > 0:
        raise ModelError(f"stop time {stop_ns} ns holds no model step")

    # Write the codes and compile with the parameters at full precision
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    codes_path = os.path.join(workdir, "codes.txt")
    record_path = os.path.join(workdir, "record.txt")
    program = os.path.join(workdir, "model.vvp")
    simulator_log = os.path.join(workdir, "vvp.log")
    for stale in (record_path, program, simulator_log):
        if os.path.exists(stale):
            os.remove(stale)
    with open(codes_path, "w") as handle:
        handle.writelines(f"{code_i} {code_q}\n" for code_i, code_q in pairs)
    overrides = [f"-P{TOP}.{name}={value!r}" for name, value in values.items()]
    log(f"compiling in {workdir}")
    run_checked(["iverilog", "-g2012", "-s", TOP, "-o", program, *overrides, MODEL, LOGIC, TESTBENCH],
                os.path.join(workdir, "compile.log"), "iverilog")

    # Simulate and read the record
    log(f"simulating {len(pairs)} codes, {steps} steps")
    start = time.monotonic()
    run_checked(["vvp", "-n", program, f"+codes={codes_path}", f"+record={record_path}", f"+steps={steps}",
                 *plusargs], simulator_log, "vvp")
    log(f"simulated in {time.monotonic() - start:.2f} s")
    time_s, differential = read_record(record_path, steps, step)
    return time_s, differential, simulator_log


def run_model(params, codes, workdir, stop_ns=None):
    """Play (I, Q) codes, one per 10 ns DCLK period, and return time (s) and OUTP - OUTN (V) at every step."""
    time_s, differential, _ = simulate(params, codes, workdir, stop_ns)
    return time_s, differential


def read_calibration(path):
    """Trim codes and calibration time that the testbench printed."""
    if not os.path.isfile(path):
        raise ModelError(f"no simulator log {path}")
    with open(path) as handle:
        text = handle.read()
    if "calibration timed out" in text:
        raise ModelError(f"{path}: calibration timed out")
    found = {}
    for name in CALIBRATION_FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise ModelError(f"{path}: {len(lines)} lines of {name}, one expected")
        if not re.fullmatch(r"-?[0-9]+", lines[0].strip()):
            raise ModelError(f"{path}: {name} = {lines[0].strip()} is not a known integer")
        found[name] = int(lines[0])
    for name in ("cal_trim_i", "cal_trim_q"):
        if not TRIM_MIN <= found[name] <= TRIM_MAX:
            raise ModelError(f"{path}: {name} = {found[name]} is outside {TRIM_MIN} to {TRIM_MAX}")
    if not 0 < found["cal_periods"] <= CAL_LIMIT:
        raise ModelError(f"{path}: cal_periods = {found['cal_periods']} is outside 1 to {CAL_LIMIT}")
    return found["cal_trim_i"], found["cal_trim_q"], found["cal_periods"]


def run_calibration(params, codes, workdir, sb=False, stop_ns=None):
    """Calibrate after reset, then play (I, Q) codes from the first falling DCLK edge after CAL_DONE.

    Returns the trim codes, the calibration time in DCLK periods, and time (s) and OUTP - OUTN (V) at
    every step of the codes, with time counted from the start of the codes.
    """
    plusargs = ["+cal"] + (["+sb"] if sb else [])
    time_s, differential, simulator_log = simulate(params, codes, workdir, stop_ns, plusargs)
    trim_i, trim_q, periods = read_calibration(simulator_log)
    return Calibration(trim_i, trim_q, periods, time_s, differential)


def tone_window(params):
    """One tone period from the first update instant after the DAC and sum poles have settled."""
    step = checked_parameters(params, model_parameters())["STEP"]
    start = (math.floor(TONE_SETTLE_S / step) + 0.5) * step
    return start, start + TONE_PERIOD_S, int(round(TONE_PERIOD_S / step))


def tone_figures(params, workdir):
    """Wanted sideband, image and carrier of the full-scale tone, without a calibration."""
    time_s, differential = run_model(params, tone_codes() * TONE_REPEATS, workdir)
    start, stop, points = tone_window(params)
    return spectrum.ssb_figures(time_s, differential, start, stop, points=points)


def calibrated_tone(params, workdir, sb=False):
    """Calibrate, then play the full-scale tone with the trims; the calibration and the tone's figures."""
    result = run_calibration(params, tone_codes() * TONE_REPEATS, workdir, sb)
    start, stop, points = tone_window(params)
    return result, spectrum.ssb_figures(result.time_s, result.differential, start, stop, points=points)


def with_sense_offset(params, carrier_v):
    """Parameters whose comparators carry the offset that a carrier of carrier_v peak differential at the
    output gives at the detector, (2/pi) times it through the detector's gain, on both axes."""
    gain = params.get("DET_GAIN", model_parameters()["DET_GAIN"])
    offset = gain * 2.0 / math.pi * carrier_v
    return dict(params, DET_OS_I=offset, DET_OS_Q=offset)


def lo_squares(time_s):
    """The model's LO at each instant: lo_i is +1 for the first half of each LO period from t = 0, and
    lo_q leads it by a quarter period."""
    half = 0.5 / CARRIER_HZ
    lo_i = np.where(np.floor(time_s / half) % 2 == 0, 1.0, -1.0)
    lo_q = np.where(np.floor((time_s + half / 2) / half) % 2 == 0, 1.0, -1.0)
    return lo_i, lo_q


def detector_pair(time_s, value, lo_i, lo_q, start, stop):
    """Mean of a value times each LO square over [start, stop), as I + jQ: the DC of two passive mixers."""
    inside = (time_s >= start) & (time_s < stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"no samples between {start:.6g} and {stop:.6g} s")
    return complex(np.mean(value[inside] * lo_i[inside]), np.mean(value[inside] * lo_q[inside]))


def detector_angle(params, workdir):
    """Angle of the model's own detector pair for a carrier of the I path, the I codes at both ends."""
    start, stop = DETECTOR_WINDOW_S
    records = []
    for name, code in (("high", 127), ("low", 0)):
        time_s, differential = run_model(params, [(code, 64)] * int(stop * 1e9 / PERIOD_NS + 1),
                                         os.path.join(workdir, f"detector_{name}"), stop_ns=stop * 1e9)
        records.append(differential)
    lo_i, lo_q = lo_squares(time_s)
    return cmath.phase(detector_pair(time_s, records[0] - records[1], lo_i, lo_q, start, stop))


def phasor(time_s, value, freq, start, stop):
    """Complex peak amplitude at freq over the samples in [start, stop), phase referred to t = 0."""
    inside = (time_s >= start) & (time_s < stop)
    count = int(np.count_nonzero(inside))
    if count < 2:
        raise ModelError(f"no samples between {start:.6g} and {stop:.6g} s")
    spacing = np.diff(time_s[inside])
    if np.max(np.abs(spacing - spacing[0])) > 1e-6 * spacing[0]:
        raise ModelError("samples are not evenly spaced")
    cycles = freq * spacing[0] * count
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{freq:.6g} Hz is not periodic in {count} samples")
    return 2.0 * np.mean(value[inside] * np.exp(-2j * math.pi * freq * time_s[inside]))


def read_codes(path):
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                pairs.append(tuple(int(field) for field in fields))
            except ValueError:
                raise ModelError(f"{path}:{number}: not integer codes") from None
    return pairs


def parse_setting(text):
    name, equals, value = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"{text}: expected NAME=VALUE")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: value is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", help="folder for the run's files")
    parser.add_argument("--codes", help="file of I Q code pairs, one pair a line (default: the full-scale tone)")
    parser.add_argument("--periods", type=int, default=4, help="tone periods of 80 ns when no code file is given")
    parser.add_argument("--set", type=parse_setting, action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter")
    parser.add_argument("--stop-ns", type=float)
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes) if args.codes else tone_codes() * args.periods
        time_s, differential = run_model(dict(args.set), codes, args.workdir, args.stop_ns)
    except (ModelError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"steps = {time_s.size}")
    print(f"peak_mv = {1e3 * np.max(np.abs(differential)):.3f}")

    # Print the tone's sidebands over the last whole tone period
    stop = time_s[-1] + 0.5 * (time_s[1] - time_s[0])
    start = stop - 8 * PERIOD_NS * 1e-9
    if not args.codes and start > 80e-9:
        for name, freq in (("wanted", CARRIER_HZ + BASEBAND_HZ), ("carrier", CARRIER_HZ),
                           ("image", CARRIER_HZ - BASEBAND_HZ)):
            print(f"{name}_mv = {1e3 * abs(phasor(time_s, differential, freq, start, stop)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
