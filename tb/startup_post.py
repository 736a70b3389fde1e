#!/usr/bin/env python3
# navec start-up figures

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402

F0 = 1.95e9
T_ENABLE = 10e-9
T_DISABLE = 890e-9
TOLERANCE = 0.02

# Columns of startup.txt: wrdata writes a time column before each vector.
NODES = {"vcas": 1, "vb": 3, "gin": 5, "vdrvi": 7}
COLUMN_EN = 9
COLUMN_DRV_OK = 11


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "startup.txt"), 12)
    t = wave[:, 0]
    print(f"# startup: {wave.shape[0]} points up to {t[-1] * 1e9:.1f} ns")
    if t[-1] < T_DISABLE:
        raise SystemExit(f"startup: the run ends at {t[-1] * 1e9:.1f} ns, before enable falls")

    # take final values over the last 39 whole periods before enable falls
    period = 1 / F0
    final_stop = T_DISABLE - period
    final_start = final_stop - 39 * period
    grid = np.arange(T_ENABLE + period, final_stop, period / 8)

    # settle each node's one-period average into 2% of its final value
    figures = {}
    failed = []
    for name, column in NODES.items():
        smooth = measure.cycle_average(t, wave[:, column], F0, grid)
        final = measure.average(t, wave[:, column], final_start, final_stop)

        # check that the final window is flat, so that a short run cannot pass
        earlier = measure.average(t, wave[:, column], final_start - 100e-9, final_stop - 100e-9)
        drift = abs(final - earlier) / abs(final)
        settle = measure.settle_time(grid, smooth, final, TOLERANCE, T_ENABLE)
        print(f"# startup: {name} final {final:.4f} V, drift over the last 100 ns {100 * drift:.3f}%")
        if drift > TOLERANCE / 4 or not math.isfinite(settle):
            failed.append(name)
            continue
        figures[name] = (settle - T_ENABLE) * 1e9
        print(f"settle_{name}_ns = {figures[name]:.2f}")

    # time from enable to qualified drive, DRV_OK at half of VDRVI
    rail = measure.average(t, wave[:, NODES["vdrvi"]], final_start, final_stop)
    drv_ok = measure.crossing(t, wave[:, COLUMN_DRV_OK], rail / 2, T_ENABLE)
    if math.isfinite(drv_ok):
        print(f"drvok_ns = {(drv_ok - T_ENABLE) * 1e9:.2f}")
    else:
        failed.append("DRV_OK")

    # VCAS ripple, and the local rail's lowest level below VDRV while enabled
    window = (t >= final_start) & (t <= final_stop)
    print(f"vcas_ripple_v = {np.ptp(wave[window, NODES['vcas']]):.4f}")
    enabled = (t > T_ENABLE) & (t <= final_stop)
    droop = 100 * (vdd - wave[enabled, NODES["vdrvi"]].min()) / vdd
    print(f"vdrvi_droop_pct = {droop:.3f}")

    # discharge of VCAS below 1 V after the EN pin falls
    en_low = measure.crossing(t, wave[:, COLUMN_EN], vdd / 2, T_DISABLE, rising=False)
    vcas_low = measure.crossing(t, wave[:, NODES["vcas"]], 1.0, T_DISABLE, rising=False)
    if math.isfinite(en_low) and math.isfinite(vcas_low):
        print(f"vcas_discharge_ns = {(vcas_low - en_low) * 1e9:.3f}")
    else:
        failed.append("discharge")

    if failed:
        raise SystemExit(f"startup: no settled figure for {', '.join(failed)}")
    print(f"settle_ns = {max(figures.values()):.2f}")


if __name__ == "__main__":
    main()
