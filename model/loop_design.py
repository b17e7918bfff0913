"""The loop's linear design: open-loop gain, bandwidth and phase margin."""
import argparse
import math

import numpy as np


def open_loop(f, icp, r, c1, c2, kvco, n=32):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * np.pi) * z * 2 * np.pi * kvco / s / n


def band_frequency(points, v):
    """Frequency of a band at vctrl v: the quadratic through its three (vctrl, f) points."""
    (v1, f1), (v2, f2), (v3, f3) = points
    return (f1 * (v - v2) * (v - v3) / ((v1 - v2) * (v1 - v3))
            + f2 * (v - v1) * (v - v3) / ((v2 - v1) * (v2 - v3))
            + f3 * (v - v1) * (v - v2) / ((v3 - v1) * (v3 - v2)))


def band_gain(points, v):
    """Kvco (Hz/V) of a band at vctrl v: the slope of that quadratic."""
    (v1, f1), (v2, f2), (v3, f3) = points
    return (f1 * (2 * v - v2 - v3) / ((v1 - v2) * (v1 - v3))
            + f2 * (2 * v - v1 - v3) / ((v2 - v1) * (v2 - v3))
            + f3 * (2 * v - v1 - v2) / ((v3 - v1) * (v3 - v2)))


def droop(leak, hold, c1, c2):
    """Change of a held vctrl (V) from a leakage current (A, into vctrl) over hold seconds."""
    return leak * hold / (c1 + c2)


def figures(icp, r, c1, c2, kvco, n=32):
    """Unity-gain frequency (Hz), phase margin (deg), closed-loop -3 dB bandwidth (Hz), zero and pole (Hz)."""
    f = np.logspace(3, 9, 60001)
    g = open_loop(f, icp, r, c1, c2, kvco, n)
    mag = np.abs(g)
    k = np.nonzero(mag < 1)[0]
    if not len(k) or k[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    i = k[0]
    # Interpolate the crossing in log-log.
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = np.log(mag[i - 1]), np.log(mag[i])
    fu = math.exp(x0 + (x1 - x0) * (-y0) / (y1 - y0))
    pm = 180 + math.degrees(np.angle(open_loop(fu, icp, r, c1, c2, kvco, n)))
    h = np.abs(g / (1 + g))
    low = h[0]
    j = np.nonzero(h < low / math.sqrt(2))[0]
    if not len(j):
        raise ValueError("the closed loop does not fall 3 dB below 1 GHz")
    j = j[0]
    bw = f[j - 1] + (f[j] - f[j - 1]) * (h[j - 1] - low / math.sqrt(2)) / (h[j - 1] - h[j])
    fz = 1 / (2 * math.pi * r * c1)
    fp = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    return fu, pm, bw, fz, fp


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--icp", type=float, default=200e-6)
    ap.add_argument("--r", type=float, default=6.4e3)
    ap.add_argument("--c1", type=float, default=62e-12)
    ap.add_argument("--c2", type=float, default=3.9e-12)
    ap.add_argument("--kvco", type=float, default=230e6)
    ap.add_argument("--n", type=float, default=32)
    a = ap.parse_args()
    fu, pm, bw, fz, fp = figures(a.icp, a.r, a.c1, a.c2, a.kvco, a.n)
    print(f"unity_gain_mhz = {fu / 1e6:.4g}")
    print(f"phase_margin_deg = {pm:.4g}")
    print(f"bw_mhz = {bw / 1e6:.4g}")
    print(f"zero_mhz = {fz / 1e6:.4g}")
    print(f"pole_mhz = {fp / 1e6:.4g}")
    for scale in (0.71, 1.42):
        fu2, pm2, bw2, _, _ = figures(a.icp * scale, a.r, a.c1, a.c2, a.kvco, a.n)
        print(f"at loop gain x{scale}: bw_mhz = {bw2 / 1e6:.4g}, phase_margin_deg = {pm2:.4g}")


if __name__ == "__main__":
    main()
