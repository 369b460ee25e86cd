#!/usr/bin/env python3
"""Codes on the DAC switch lines, read once a DCLK period, and the calibration periods among them."""
import argparse
import os
import sys

import numpy as np

import spectrum

LINES = 11
CAL_CODES = (63, 64)


def line_code(levels, vdd):
    """Code of one set of switch lines (4 binary LSB lines, then 7 unary lines), or None.

    A line between 20% and 80% of VDD, or unary lines that are not a thermometer, give no code.
    """
    if len(levels) != LINES:
        raise spectrum.MeasureError(f"{len(levels)} switch lines, {LINES} expected")
    if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
        return None
    bits = [int(level > vdd / 2) for level in levels]
    unary = bits[4:]
    count = sum(unary)
    if unary != [1] * count + [0] * (len(unary) - count):
        return None
    return 16 * count + sum(bit << k for k, bit in enumerate(bits[:4]))


def sampled_codes(waves, vdd, clock="v(dclk)"):
    """I code, Q code and SENSE_EN at each falling edge of DCLK, midway between the updates."""
    time = spectrum.column(waves, next(iter(waves)))
    edges = spectrum.crossings(time, spectrum.column(waves, clock), vdd / 2, rising=False)
    if len(edges) < 2:
        raise spectrum.MeasureError("fewer than two DCLK falling edges")
    rows = []
    for edge in edges:
        levels = {}
        for path in "iq":
            values = [np.interp(edge, time, spectrum.column(waves, f"v({path}sw{k})")) for k in range(LINES)]
            levels[path] = line_code(values, vdd)
        rows.append((levels["i"], levels["q"], np.interp(edge, time, spectrum.column(waves, "v(sense_en)")) > vdd / 2))
    return rows


def calibration_codes(rows):
    """Periods whose codes were registered with SENSE_EN high, and how many of them hold a code other
    than 63 or 64 on either DAC's lines.

    The lines sampled at one falling edge were registered at the rising edge before it, from the
    calibration's state at the falling edge before that.
    """
    periods = errors = 0
    for before, now in zip(rows, rows[1:]):
        if not before[2]:
            continue
        periods += 1
        if now[0] not in CAL_CODES or now[1] not in CAL_CODES:
            errors += 1
    return periods, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.file)
    try:
        waves = spectrum.read_wrdata(path)
        periods, errors = calibration_codes(sampled_codes(waves, float(os.environ["SIGNOFF_VDD"])))
        if periods == 0:
            raise spectrum.MeasureError("no calibration period in the record")
    except spectrum.MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print(f"cal_periods = {periods}")
    print(f"cal_code_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
