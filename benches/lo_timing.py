#!/usr/bin/env python3
"""Conduction overlap of the commutator pairs at the switch's own turn-on level."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from skew import LO_HZ, phase_skew  # noqa: E402
from spectrum import MeasureError, column, crossings, read_wrdata  # noqa: E402

PAIRS = (("v(xcore.lo_i)", "v(xcore.lo_ib)"), ("v(xcore.lo_q)", "v(xcore.lo_qb)"))
DIVIDER = (("v(i)", "v(ib)"), ("v(q)", "v(qb)"))


def turn_on_level(gate, drain_current, criterion):
    """Gate voltage at which the replica's drain current first reaches the criterion."""
    above = np.nonzero(drain_current >= criterion)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("replica never crosses its turn-on current inside the sweep")
    k = above[0]
    fraction = (criterion - drain_current[k - 1]) / (drain_current[k] - drain_current[k - 1])
    return float(gate[k - 1] + fraction * (gate[k] - gate[k - 1]))


def pair_gaps(time, first, second, level, start, stop):
    """Time from each partner's turn-off to the next turn-on, both ways; negative is overlap."""
    gaps = []
    for rising, falling in ((first, second), (second, first)):
        ons = crossings(time, rising, level, True)
        offs = crossings(time, falling, level, False)
        ons = ons[(ons >= start) & (ons < stop)]
        if ons.size == 0 or offs.size == 0:
            raise MeasureError("no switching edge inside the window")
        for on in ons:
            nearest = offs[np.argmin(np.abs(offs - on))]
            gaps.append(on - nearest)
    return np.array(gaps)


def quadrature_error(time, waves, pairs, start, stop, supply):
    """Phase of the Q pair's LO fundamental less the I pair's, less 90 degrees."""
    (i_p, i_n), (q_p, q_n) = pairs
    lo_i = column(waves, i_p) - column(waves, i_n)
    lo_q = column(waves, q_p) - column(waves, q_n)
    return 360.0 * LO_HZ * phase_skew(time, lo_i, lo_q, start, stop, supply)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gates", help="wrdata file of the four LO gates")
    parser.add_argument("replica", help="wrdata file of the replica's gate ramp and drain current")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--criterion", type=float, default=2.2e-6,
                        help="turn-on drain current, A: 100 nA times W/L of the 3.3/0.15 commutator nfet")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        waves = read_wrdata(os.path.join(folder, args.gates))
        sweep = read_wrdata(os.path.join(folder, args.replica))
        time = column(waves, "time")
        level = turn_on_level(column(sweep, "v(rep_g)"), column(sweep, "rep_id"), args.criterion)
        gaps = np.concatenate([pair_gaps(time, column(waves, a), column(waves, b), level, args.start, args.stop)
                               for a, b in PAIRS])
        supply = float(os.environ["SIGNOFF_VDD"])
        gates = quadrature_error(time, waves, PAIRS, args.start, args.stop, supply)
        divider = quadrature_error(time, waves, DIVIDER, args.start, args.stop, supply)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print(f"turn_on_v = {level:.4f}")
    print(f"divider_phase_err_deg = {divider:.4f}")
    print(f"gate_phase_err_deg = {gates:.4f}")
    print(f"lo_gap_ps = {1e12 * gaps.min():.2f}")
    print(f"lo_overlap_ps = {max(0.0, -1e12 * gaps.min()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
