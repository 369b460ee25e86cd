#!/usr/bin/env python3
"""I/Q timing skew of the LO at the commutator gates."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasureError, column, crossings, phasor, read_wrdata  # noqa: E402

LO_HZ = 400e6
GATES = ("v(xcore.lo_i)", "v(xcore.lo_ib)", "v(xcore.lo_q)", "v(xcore.lo_qb)")


def phase_skew(time, lo_i, lo_q, start, stop, supply, freq=LO_HZ):
    """Q's lead over I less a quarter period, from the LO fundamentals; positive when Q leads more."""
    wave_i = phasor(time, lo_i, freq, start, stop)
    wave_q = phasor(time, lo_q, freq, start, stop)

    # A full differential square wave has a fundamental of 4/pi times the supply
    for name, wave in (("I", wave_i), ("Q", wave_q)):
        if abs(wave) < 0.5 * supply:
            raise MeasureError(f"the {name} LO fundamental is {abs(wave):.3g} V, not a switching LO")
    lead = float(np.angle(wave_q / wave_i))
    return (lead - math.pi / 2) / (2 * math.pi * freq)


def edge_skews(time, lo_i, lo_q, start, stop, freq=LO_HZ):
    """Q's lead over I less a quarter period at every zero crossing of the differential I LO in the window."""
    period = 1 / freq
    skews = []
    for rising in (True, False):
        in_phase = crossings(time, lo_i, 0.0, rising)
        quadrature = crossings(time, lo_q, 0.0, rising)
        for edge in in_phase[(in_phase >= start) & (in_phase < stop)]:
            earlier = quadrature[(quadrature < edge) & (quadrature > edge - period / 2)]
            if earlier.size != 1:
                raise MeasureError(f"no single Q crossing in the half period before {edge:.4g} s")
            skews.append(edge - earlier[0] - period / 4)
    if len(skews) < 2:
        raise MeasureError("fewer than one LO period in the window")
    return np.array(skews)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of the four gates, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--supply", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.file)
    try:
        supply = args.supply if args.supply is not None else float(os.environ["SIGNOFF_VDD"])
        waves = read_wrdata(path)
        time = column(waves, next(iter(waves)))
        lo_i = column(waves, GATES[0]) - column(waves, GATES[1])
        lo_q = column(waves, GATES[2]) - column(waves, GATES[3])
        skew = phase_skew(time, lo_i, lo_q, args.start, args.stop, supply)
        edge = worst(edge_skews(time, lo_i, lo_q, args.start, args.stop))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print(f"iq_skew_ps = {abs(skew) * 1e12:.4f}")
    print(f"iq_skew_signed_ps = {skew * 1e12:.4f}")
    print(f"edge_skew_ps = {edge * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
