#!/usr/bin/env python3
"""Single-bin spectra, settling and duty cycle of ngspice waveforms."""
import argparse
import math
import os
import sys

import numpy as np

import codes

CARRIER_HZ = 400e6
BASEBAND_HZ = 12.5e6
SAMPLE_HZ = 100e6
POINTS = 16000
DAC_NODES = ("xdut.xanalog.dac_ip", "xdut.xanalog.dac_in", "xdut.xanalog.dac_qp", "xdut.xanalog.dac_qn")
LO_NODES = ("xdut.xanalog.xmix.lo_i", "xdut.xanalog.xmix.lo_ib", "xdut.xanalog.xmix.lo_q", "xdut.xanalog.xmix.lo_qb")


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name}; have {', '.join(waves)}")
    return waves[name]


def resample(time, value, start, stop, points=POINTS):
    """Uniform samples over [start, stop), end point excluded."""
    if stop <= start:
        raise MeasureError("empty window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, window {start:.4g} to {stop:.4g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def phasor(time, value, freq, start, stop, points=POINTS):
    """Complex peak amplitude at freq, phase referred to the window start."""
    grid, samples = resample(time, value, start, stop, points)
    cycles = freq * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{freq:.6g} Hz is not periodic in the window")
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * (grid - start)))


def ssb_figures(time, differential, start, stop, carrier=CARRIER_HZ, baseband=BASEBAND_HZ, points=POINTS):
    """Wanted sideband above the carrier, image below, carrier leakage."""
    wanted = abs(phasor(time, differential, carrier + baseband, start, stop, points))
    image = abs(phasor(time, differential, carrier - baseband, start, stop, points))
    leak = abs(phasor(time, differential, carrier, start, stop, points))
    if wanted <= 0:
        raise MeasureError("no wanted sideband")
    tiny = 1e-12
    return {
        "ssb_mv": 1e3 * wanted,
        "image_rejection_db": 20 * math.log10(wanted / max(image, tiny)),
        "carrier_leakage_dbc": 20 * math.log10(max(leak, tiny) / wanted),
    }


def wrap_degrees(angle):
    """Angle in degrees, wrapped to (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def code_fundamental():
    """Fundamental of the rounded full-scale codes less 63.5, mean of I and Q, in LSB."""
    values = np.array(codes.tone_codes(), dtype=float) - 63.5
    turns = np.exp(-2j * math.pi * np.arange(len(values)) / len(values))
    return float(np.mean([abs(2 * np.mean(values[:, path] * turns)) for path in (0, 1)]))


def balance_figures(time, dac_i, dac_q, lo_i, lo_q, start, stop,
                    carrier=CARRIER_HZ, baseband=BASEBAND_HZ, sample=SAMPLE_HZ):
    """I/Q balance at the DAC nodes and the TG gates, and the image rejection that it predicts."""
    tone_i = phasor(time, dac_i, baseband, start, stop)
    tone_q = phasor(time, dac_q, baseband, start, stop)
    wave_i = phasor(time, lo_i, carrier, start, stop)
    wave_q = phasor(time, lo_q, carrier, start, stop)
    for name, value in (("I DAC", tone_i), ("Q DAC", tone_q)):
        if abs(value) < 1e-6:
            raise MeasureError(f"no baseband tone at the {name} nodes")
    for name, value in (("I", wave_i), ("Q", wave_q)):
        if abs(value) < 1e-6:
            raise MeasureError(f"no {name} LO at the TG gates")

    # Q follows the sine and its LO leads by 90 degrees
    swing_error = abs(tone_q) / abs(tone_i) - 1.0
    iq_phase = wrap_degrees(math.degrees(np.angle(tone_q / tone_i)) + 90.0)
    lo_phase = wrap_degrees(math.degrees(np.angle(wave_q / wave_i)) - 90.0)

    # Refer the DAC tone back to full scale. |H_d| at the baseband (about 0.995) stays in.
    hold = math.sin(math.pi * baseband / sample) / (math.pi * baseband / sample)
    swing = (abs(tone_i) + abs(tone_q)) / 2 / hold / (code_fundamental() / 63.5)

    # The image bin takes the Q path's LO phase less its baseband phase
    phase = math.radians(lo_phase - iq_phase)
    image = (swing_error ** 2 + phase ** 2) / 4
    return {
        "iq_swing_err_pct": 100 * swing_error,
        "iq_phase_err_deg": iq_phase,
        "lo_phase_err_deg": lo_phase,
        "dac_swing_mv": 1e3 * swing,
        "image_pred_db": -10 * math.log10(max(image, 1e-20)),
    }


def settled_levels(time, value, updates, start, stop, settled=4e-9):
    """Mean of value over the last `settled` seconds before each update in (start, stop]."""
    updates = np.asarray(updates, dtype=float)
    updates = updates[(updates > start) & (updates <= stop)]
    if updates.size == 0:
        raise MeasureError("no code update in the window")
    if updates[0] - settled < time[0]:
        raise MeasureError("first settled level starts before the record")
    levels = []
    for update in updates:
        window = (time >= update - settled) & (time < update)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"no points in the settled level before {update:.4g} s")
        span = np.concatenate([[update - settled], time[window], [update]])
        level = np.interp(span, time, value)
        levels.append(np.sum((level[1:] + level[:-1]) / 2 * np.diff(span)) / settled)
    return np.array(levels)


def dynamic_offset(time, value, updates, start, stop, settled=4e-9):
    """Mean over [start, stop) less the mean of the settled levels, the last `settled` seconds before
    each update in (start, stop]."""
    levels = settled_levels(time, value, updates, start, stop, settled)
    grid, samples = resample(time, value, start, stop)
    return float(np.mean(samples) - np.mean(levels))


def difference(waves, positive, negative):
    return column(waves, f"v({positive})") - column(waves, f"v({negative})")


def settling_time(time, value, tolerance, reference):
    """Time after reference at which value last leaves its final value by more than tolerance."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("never settles inside the record")
    return max(time[last + 1] - reference, 0.0)


def running_mean(time, value, window, step=5e-12):
    """Mean over a window centred on each point of a uniform grid; drops ripple at multiples of 1/window."""
    if window <= 0:
        return time, value
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    width = int(round(window / step))
    if width < 1 or width >= len(grid):
        raise MeasureError("averaging window does not fit the record")
    sums = np.cumsum(np.concatenate([[0.0], samples]))
    centres = grid[width - 1:] - (width - 1) * step / 2
    return centres, (sums[width:] - sums[:-width]) / width


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def duty_cycle(time, value, level, start, stop):
    """Mean high time over mean period, from interpolated crossings inside [start, stop)."""
    inside = (time >= start) & (time < stop)
    rises = crossings(time[inside], value[inside], level, True)
    falls = crossings(time[inside], value[inside], level, False)
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError("fewer than two periods in the window")
    falls = falls[falls > rises[0]]
    count = min(len(falls), len(rises) - 1)
    if count < 1:
        raise MeasureError("no whole period in the window")
    high = falls[:count] - rises[:count]
    period = (rises[count] - rises[0]) / count
    return float(np.mean(high) / period)


def level(args):
    """Crossing level of a clock: --level, or half of $SIGNOFF_VDD."""
    return args.level if args.level is not None else float(os.environ["SIGNOFF_VDD"]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ssb", "balance", "offset", "settle", "duty"])
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--ramp", type=float, help="settle: supply ramp time, sets the reference")
    parser.add_argument("--stop", type=float)
    parser.add_argument("--prefix", default="")
    parser.add_argument("--nodes", nargs="*", default=[])
    parser.add_argument("--tolerance", type=float, default=1e-3)
    parser.add_argument("--average", type=float, default=0.0, help="settle: mean over this window first")
    parser.add_argument("--level", type=float, help="default: half of $SIGNOFF_VDD")
    parser.add_argument("--clock", default="dclk", help="offset: node whose edges update the codes")
    parser.add_argument("--edge", choices=["rise", "fall"], default="rise", help="offset: updating edge")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.file)
    try:
        waves = read_wrdata(path)
        time = column(waves, next(iter(waves)))
        if args.kind == "ssb":
            output = difference(waves, "outp", "outn")
            for name, number in ssb_figures(time, output, args.start, args.stop).items():
                print(f"{args.prefix}{name} = {number:.4f}")
        elif args.kind == "balance":
            dac_i = difference(waves, DAC_NODES[0], DAC_NODES[1])
            dac_q = difference(waves, DAC_NODES[2], DAC_NODES[3])
            lo_i = difference(waves, LO_NODES[0], LO_NODES[1])
            lo_q = difference(waves, LO_NODES[2], LO_NODES[3])
            figures = balance_figures(time, dac_i, dac_q, lo_i, lo_q, args.start, args.stop)
            for name, number in figures.items():
                print(f"{args.prefix}{name} = {number:.4f}")
        elif args.kind == "offset":
            # The cells update on one edge of the DAC clock
            updates = crossings(time, column(waves, f"v({args.clock})"), level(args), args.edge == "rise")
            for path, (positive, negative) in (("i", DAC_NODES[:2]), ("q", DAC_NODES[2:])):
                offset = dynamic_offset(time, difference(waves, positive, negative), updates, args.start, args.stop)
                print(f"{args.prefix}dyn_offset_{path}_mv = {1e3 * offset:.4f}")
        elif args.kind == "settle":
            # Time zero is where a ramp of --ramp seconds to the corner's supply reaches 1.62 V
            reference = args.start
            if args.ramp:
                reference = args.ramp * min(1.0, 1.62 / float(os.environ["SIGNOFF_VDD"]))
            for node in args.nodes:
                grid, line = running_mean(time, column(waves, f"v({node})"), args.average)
                settle = settling_time(grid, line, args.tolerance, reference)
                print(f"settle_{node.split('.')[-1]}_ns = {1e9 * settle:.3f}")
        else:
            for node in args.nodes:
                duty = duty_cycle(time, column(waves, f"v({node})"), level(args), args.start, args.stop)
                print(f"duty_{node.split('.')[-1]}_pct = {100 * duty:.3f}")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
