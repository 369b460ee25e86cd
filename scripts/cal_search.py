#!/usr/bin/env python3
"""Carrier calibration search: worst residual over carrier, detector rotation and dead zone."""
import argparse
import math
import sys

import numpy as np

# Step of each decision, as in the step table of iqmod_logic, which keeps the last trims
STEPS = (6, 4, 4, 3, 2, 2) + (1,) * 10
AVERAGED = 0
TRIM_MIN, TRIM_MAX = -32, 31


def search(carrier, rotation, dead_zone, steps=STEPS, averaged=AVERAGED):
    """Trim codes after the sign-sign search for each carrier (N x 2, in trim steps).

    The detector sees the residual rotated by -rotation (a lag) and ties inside +-dead_zone on each
    axis. Both trims move at once, and the result is the rounded mean of the trims after the last
    `averaged` decisions (0 keeps the last trim).
    """
    carrier = np.atleast_2d(np.asarray(carrier, dtype=float))
    trims = np.zeros(carrier.shape, dtype=int)
    cosine, sine = math.cos(rotation), math.sin(rotation)
    history = []
    for step in steps:
        residual = carrier + trims
        seen_i = cosine * residual[:, 0] + sine * residual[:, 1]
        seen_q = -sine * residual[:, 0] + cosine * residual[:, 1]
        seen = np.stack([seen_i, seen_q], axis=1)
        decision = np.where(seen > dead_zone, 1, np.where(seen < -dead_zone, -1, 0))
        trims = np.clip(trims - step * decision, TRIM_MIN, TRIM_MAX)
        history.append(trims)
    if averaged:
        trims = np.floor(np.mean(history[-averaged:], axis=0) + 0.5).astype(int)
    return trims


def residual(carrier, rotation, dead_zone, **options):
    """Carrier left after the search, in trim steps."""
    carrier = np.atleast_2d(np.asarray(carrier, dtype=float))
    return np.hypot(*(carrier + search(carrier, rotation, dead_zone, **options)).T)


def random_carriers(count, largest, seed):
    generator = np.random.default_rng(seed)
    magnitude = largest * np.sqrt(generator.random(count))
    angle = 2 * math.pi * generator.random(count)
    return np.stack([magnitude * np.cos(angle), magnitude * np.sin(angle)], axis=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--carriers", type=int, default=20000)
    parser.add_argument("--largest", type=float, default=16.0, help="largest initial carrier, trim steps")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    carriers = random_carriers(args.carriers, args.largest, args.seed)
    dead_zones = (0.0, 0.8, 1.6)

    # Compare final rules over rotations up to 40 and 50 degrees
    for largest_rotation in (40, 50):
        rotations = np.radians(np.arange(0, largest_rotation + 1, 5))
        print(f"rotation 0 to {largest_rotation} deg, worst residual in trim steps at dead zone "
              + ", ".join(f"{zone}" for zone in dead_zones), flush=True)
        for averaged in (0, 2, 4, 8):
            worst = [max(residual(carriers, rotation, zone, averaged=averaged).max() for rotation in rotations)
                     for zone in dead_zones]
            print(f"  mean of last {averaged}: " + " ".join(f"{value:.2f}" for value in worst), flush=True)

    # Show where the search stops converging
    print("rotation beyond 45 deg, last trims:", flush=True)
    for degrees in (45, 50, 55, 60):
        worst = [residual(carriers, math.radians(degrees), zone).max() for zone in dead_zones]
        print(f"  {degrees} deg: " + " ".join(f"{value:.2f}" for value in worst), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
