#!/usr/bin/env python3
"""pi/4-shift QPSK codes and EVM receiver."""
import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

CARRIER_HZ = 400e6
SAMPLE_HZ = 100e6
SAMPLES_PER_SYMBOL = 10
ROLLOFF = 0.5
SEED = 11
MID_CODE = 63.5
MAX_DELAY_S = 100e-9

# A span of 12 symbols leaves 0.06% of intersymbol interference in the cascade. A span of 10 leaves 0.7%,
# because it cuts the tails where they are largest.
SPAN_SYMBOLS = 12

# Guard symbols keep the evaluated ones clear of the start from reset and of the end of the record
GUARD_SYMBOLS = 6

# Gray-coded dibits to phase steps in units of pi/4
PHASE_STEPS = {(0, 0): 1, (0, 1): 3, (1, 1): -3, (1, 0): -1}


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Transmission:
    codes: np.ndarray  # I and Q, one row per DAC period
    baseband: np.ndarray  # unquantised I + jQ, one per DAC period
    symbols: np.ndarray
    evaluated: np.ndarray  # indexes into symbols
    scale: float  # LSB per unit of baseband


@dataclass(frozen=True)
class Reception:
    evm_pct: float
    points: np.ndarray
    gain: complex  # applied to the received points
    delay: float  # from start to the first code's window, s


def root_raised_cosine(rolloff=ROLLOFF, span=SPAN_SYMBOLS, samples=SAMPLES_PER_SYMBOL):
    """Taps of unit energy, so that the filter convolved with itself peaks at exactly 1."""
    taps = np.empty(span * samples + 1)
    for index, time in enumerate((np.arange(len(taps)) - span * samples / 2) / samples):
        if abs(time) < 1e-9:
            taps[index] = 1 - rolloff + 4 * rolloff / math.pi
        elif abs(abs(time) - 1 / (4 * rolloff)) < 1e-9:
            quarter = math.pi / (4 * rolloff)
            taps[index] = rolloff / math.sqrt(2) * ((1 + 2 / math.pi) * math.sin(quarter)
                                                    + (1 - 2 / math.pi) * math.cos(quarter))
        else:
            taps[index] = ((math.sin(math.pi * time * (1 - rolloff))
                            + 4 * rolloff * time * math.cos(math.pi * time * (1 + rolloff)))
                           / (math.pi * time * (1 - (4 * rolloff * time) ** 2)))
    return taps / math.sqrt(np.sum(taps ** 2))


def pi4_symbols(bits):
    """Differential pi/4-shift QPSK from pairs of bits, starting from a phase of zero."""
    steps = [PHASE_STEPS[(int(first), int(second))] for first, second in bits]
    return np.exp(1j * math.pi / 4 * np.cumsum(steps))


def transmit_codes(symbols=256, seed=SEED, guard=GUARD_SYMBOLS):
    """Shaped I and Q codes, one pair per DAC period, with guard symbols at each end."""
    if symbols < 1 or guard < 0:
        raise MeasureError("need at least one evaluated symbol and a guard of zero or more")

    # Draw the bits
    rng = np.random.default_rng(seed)
    reference = pi4_symbols(rng.integers(0, 2, size=(symbols + 2 * guard, 2)))

    # Shape at the DAC rate
    impulses = np.zeros(SAMPLES_PER_SYMBOL * (len(reference) - 1) + 1, dtype=complex)
    impulses[::SAMPLES_PER_SYMBOL] = reference
    baseband = np.convolve(impulses, root_raised_cosine())

    # Fit the peak of I and Q to the 7-bit range
    peak = max(np.max(np.abs(baseband.real)), np.max(np.abs(baseband.imag)))
    scale = MID_CODE / peak
    codes = np.floor(MID_CODE + scale * np.column_stack([baseband.real, baseband.imag]) + 0.5).astype(int)

    evaluated = np.arange(guard, guard + symbols)
    return Transmission(codes, baseband, reference, evaluated, scale)


def check_record(time, output, carrier):
    if time is None or output is None:
        raise MeasureError("missing record")
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or output.ndim != 1 or len(time) != len(output):
        raise MeasureError(f"time and output differ in shape, {time.shape} and {output.shape}")
    if len(time) < 2:
        raise MeasureError("empty record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise MeasureError("record holds a value that is not finite")

    # Only the count of samples in a DAC period matters, so time stamps rounded to 1 ps pass
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise MeasureError("time is not on a uniform increasing grid")
    per_period = 1 / (SAMPLE_HZ * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise MeasureError(f"a DAC period holds {per_period:.4f} samples, not a whole number")
    if carrier * step >= 0.25:
        raise MeasureError("record is sampled too coarsely for the carrier")
    return time, output, step, int(round(per_period))


def check_reference(reference, evaluated):
    if reference is None or evaluated is None:
        raise MeasureError("missing reference symbols")
    reference = np.asarray(reference, dtype=complex)
    evaluated = np.asarray(evaluated)
    if reference.ndim != 1 or evaluated.ndim != 1 or len(reference) == 0 or len(evaluated) == 0:
        raise MeasureError("reference symbols or evaluated indexes are empty or not a list")
    if not np.all(np.isfinite(reference)) or not np.any(reference):
        raise MeasureError("reference symbols are zero or not finite")
    if evaluated.dtype.kind not in "iu":
        raise MeasureError("evaluated indexes are not integers")
    if evaluated.min() < 0 or evaluated.max() >= len(reference) or len(np.unique(evaluated)) != len(evaluated):
        raise MeasureError("evaluated indexes fall outside the reference or repeat")
    return reference, evaluated


def evm_percent(time, output, reference, evaluated, start=0.0, max_delay=MAX_DELAY_S, carrier=CARRIER_HZ):
    """EVM of a record against the transmitted symbols, gain and carrier phase fitted.

    start is the time at which the DAC period of the first code begins. Origin offset and I/Q
    imbalance stay in the error, as in Kamo, All-digital design of a low-IF transmitter with Weaver
    image rejection, section 3.2.2.
    """
    time, output, step, per_period = check_record(time, output, carrier)
    reference, evaluated = check_reference(reference, evaluated)
    if not 0 <= max_delay < 1e-6:
        raise MeasureError("delay search range must be 0 to 1 us")

    # Downconvert
    mixed = 2 * output * np.exp(-2j * math.pi * carrier * time)

    # Average over exactly one DAC period. This nulls 2*f_c and every multiple of 100 MHz, and it returns
    # each held sample of an aligned staircase exactly, so the hold needs no correction.
    sums = np.concatenate([[0], np.cumsum(mixed)])
    averages = (sums[per_period:] - sums[:-per_period]) / per_period

    # Dump once per period at each sub-period phase
    first = int(np.searchsorted(time - step / 2, start - 1e-3 * step))
    periods = (len(time) - first - 2 * per_period + 1) // per_period + 1
    shifts = int(max_delay * SAMPLE_HZ + 1e-6)
    taps = root_raised_cosine()
    last = SAMPLES_PER_SYMBOL * evaluated.max() + shifts + len(taps) - 1
    if periods <= last:
        raise MeasureError(f"record holds {max(periods, 0)} DAC periods after start, the symbols need {last + 1}")
    dumps = averages[first + np.arange(per_period)[:, None] + per_period * np.arange(periods)[None, :]]

    # Apply the matched filter
    filtered = np.array([np.convolve(row, taps, mode="valid") for row in dumps])

    # Search the delay. Symbol k sits at 10k of the matched output, plus the shift in whole periods.
    slots = SAMPLES_PER_SYMBOL * evaluated[None, :] + np.arange(shifts + 1)[:, None]
    received = filtered[:, slots]
    wanted = reference[evaluated]
    power = np.sum(np.abs(received) ** 2, axis=-1)
    if not np.all(power > 0):
        raise MeasureError("no signal in the record")
    match = np.abs(received @ np.conj(wanted)) ** 2 / power
    phase, shift = np.unravel_index(np.argmax(match), match.shape)
    chosen = received[phase, shift]

    # Fit one complex gain
    gain = np.vdot(chosen, wanted) / np.vdot(chosen, chosen)
    points = gain * chosen
    evm = 100 * math.sqrt(np.sum(np.abs(points - wanted) ** 2) / np.sum(np.abs(wanted) ** 2))
    delay = time[first + phase] - step / 2 - start + shift / SAMPLE_HZ
    return Reception(evm, points, complex(gain), float(delay))


def read_record(path):
    """Two columns, time in s and differential output in V, after an optional header line."""
    if not os.path.isfile(path):
        raise MeasureError(f"no record file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise MeasureError(f"{path}:{number}: not a number") from None
            if len(values) != 2:
                raise MeasureError(f"{path}:{number}: {len(values)} fields, expected 2")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["codes", "evm"])
    parser.add_argument("file", help="codes: file to write, evm: record to read")
    parser.add_argument("--symbols", type=int, default=256)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--start", type=float, default=0.0, help="evm: start of the first code's period, s")
    parser.add_argument("--max-delay", type=float, default=MAX_DELAY_S)
    parser.add_argument("--points", help="evm: write the fitted symbol points here")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    try:
        transmission = transmit_codes(args.symbols, args.seed)
        if args.kind == "codes":
            with open(args.file, "w") as handle:
                handle.writelines(f"{code_i} {code_q}\n" for code_i, code_q in transmission.codes)
            print(f"{len(transmission.codes)} code pairs, {args.symbols} symbols evaluated, "
                  f"scale {transmission.scale:.3f} LSB")
            return 0

        time, output = read_record(args.file)
        result = evm_percent(time, output, transmission.symbols, transmission.evaluated, args.start,
                             args.max_delay)
        if args.points:
            with open(args.points, "w") as handle:
                handle.writelines(f"{point.real:.6f} {point.imag:.6f}\n" for point in result.points)
        print(f"{args.prefix}evm_pct = {result.evm_pct:.4f}")
        print(f"{args.prefix}delay_ns = {1e9 * result.delay:.4f}")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
