# ==============================================================================
# loopcalc.py          open- and closed-loop response of the PLL
# ==============================================================================

import argparse
import math

import numpy as np

N_DIV = 32
F_REF = 125e6


def open_loop(f, icp, r, c1, c2, kvco, delay=0.5 / F_REF):
    """Loop gain at frequency f: detector and pump, filter impedance, oscillator, divider and the half-period sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / s / N_DIV * np.exp(-s * delay)


def figures(icp, r, c1, c2, kvco):
    f = np.logspace(4, 9, 20001)
    gain = open_loop(f, icp, r, c1, c2, kvco)
    crossing = np.nonzero(np.abs(gain) < 1)[0]
    if len(crossing) == 0:
        raise ValueError("loop gain never falls below one")
    index = crossing[0]
    crossover = f[index]
    margin = 180 + math.degrees(np.angle(gain[index]))
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < closed[0] / math.sqrt(2))[0]
    bandwidth = f[below[0]] if len(below) else float("nan")
    return crossover, margin, bandwidth


def main():
    parser = argparse.ArgumentParser(description="crossover, phase margin and -3 dB bandwidth")
    parser.add_argument("--icp", type=float, default=170e-6)
    parser.add_argument("--r", type=float, default=25e3)
    parser.add_argument("--c1", type=float, default=11e-12)
    parser.add_argument("--c2", type=float, default=0.55e-12, help="drawn C2 plus the oscillator's load on vctl")
    parser.add_argument("--kvco", type=float, default=110e6)
    arguments = parser.parse_args()
    crossover, margin, bandwidth = figures(arguments.icp, arguments.r, arguments.c1, arguments.c2, arguments.kvco)
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")


if __name__ == "__main__":
    main()
