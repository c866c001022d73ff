import argparse

import numpy as np


def near_end(source_ohm, near_f, series_ohm, far_f):
    """Near- and far-end voltages against time of the pi after the source steps from 1 to 0."""
    system = np.array([[-(1 / source_ohm + 1 / series_ohm) / near_f, 1 / (series_ohm * near_f)],
                       [1 / (series_ohm * far_f), -1 / (series_ohm * far_f)]])
    rates, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, np.ones(2))
    return lambda time: (vectors * np.exp(rates * time)) @ weights


def crossing(voltages, level, stop=1e-8):
    low, high = 0.0, stop
    for _ in range(200):
        middle = (low + high) / 2
        if voltages(middle)[0] > level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(
        description="charge-matched Ceff of a step source falling into a pi load, over windows ending at each threshold")
    # case S3 of the design review: the pi of 2 mm of open met1
    parser.add_argument("--source-ohm", type=float, default=660.0)
    parser.add_argument("--pi", type=float, nargs=3, default=[28e-15, 857.0, 141e-15], metavar=("C_NEAR", "R", "C_FAR"))
    args = parser.parse_args()
    near_f, series_ohm, far_f = args.pi
    voltages = near_end(args.source_ohm, near_f, series_ohm, far_f)
    print("| Near end reaches | at (ps) | Ceff = charge / swing (fF) |")
    print("| --- | --- | --- |")
    for level in (0.8, 0.5, 0.2):
        time = crossing(voltages, level)
        near, far = voltages(time)
        charge = near_f * (1 - near) + far_f * (1 - far)
        print(f"| {level:.0%} | {time * 1e12:.1f} | {charge / (1 - level) * 1e15:.1f} |")


if __name__ == "__main__":
    main()
