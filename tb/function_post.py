#!/usr/bin/env python3
# navec switch-on figures

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402

F0 = 1.95e9
RLOAD = 50.0
T_ENABLE = 20e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    wave = measure.read_wrdata(os.path.join(folder, "function.txt"), 8)
    t = wave[:, 0]
    print(f"# function: {wave.shape[0]} points up to {t[-1] * 1e9:.1f} ns")

    # output power over the last 20 periods
    t_stop = t[-1]
    t_start = t_stop - 20 / F0
    out1 = measure.harmonic(t, wave[:, 1], F0, 1, t_start, t_stop)
    print(f"pout_dbm = {measure.power_dbm(abs(out1) ** 2 / (2 * RLOAD)):.4f}")

    # time from enable to DRV_OK at half of VDRVI, and to the output within 1 dB of its end value
    rail = measure.average(t, wave[:, 7], t_start, t_stop)
    drv_ok = measure.crossing(t, wave[:, 5], rail / 2, T_ENABLE)
    if math.isnan(drv_ok):
        raise SystemExit("DRV_OK never rose after enable")
    print(f"drvok_ns = {(drv_ok - T_ENABLE) * 1e9:.2f}")
    grid = np.arange(T_ENABLE + 1 / F0, t_stop, 1 / F0)
    envelope = np.sqrt(2 * measure.cycle_average(t, wave[:, 1] ** 2, F0, grid))
    final = envelope[-1]
    low = np.flatnonzero(np.abs(20 * np.log10(np.maximum(envelope, 1e-9) / final)) > 1)
    settle = grid[low[-1] + 1] if low.size else grid[0]
    print(f"pout_settle_ns = {(settle - T_ENABLE) * 1e9:.2f}")


if __name__ == "__main__":
    main()
