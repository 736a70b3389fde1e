#!/usr/bin/env python3
# navec driver figures

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402

F0 = 1.95e9
PERIOD = 1 / F0
T_ENABLE = 2e-9
T_STOP_RF = 420 * PERIOD
T_START_RF = 455 * PERIOD
T_END = T_START_RF + 70e-9

# columns of driver.txt, each against the chip's VSS
RAIL, DRV_OK, S1, VM, VB = range(1, 6)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    wave = measure.read_wrdata(os.path.join(folder, "driver.txt"), 6)
    t = wave[:, 0]
    print(f"# driver: {wave.shape[0]} points up to {t[-1] * 1e9:.2f} ns")
    if t[-1] < T_END - 1e-10:
        raise SystemExit(f"driver: the run ends at {t[-1] * 1e9:.2f} ns, before {T_END * 1e9:.2f} ns")

    # DRV_OK at half of VDRVI, taken over the ten periods before the RF stops
    rail = measure.average(t, wave[:, RAIL], T_STOP_RF - 10 * PERIOD, T_STOP_RF)
    print(f"# driver: VDRVI {rail:.4f} V over VSS")
    ok_up = measure.crossings(t, wave[:, DRV_OK], 0.5 * rail, T_ENABLE, T_STOP_RF, rising=True)
    ok_down = measure.crossings(t, wave[:, DRV_OK], 0.5 * rail, T_STOP_RF, T_START_RF, rising=False)
    ok_again = measure.crossings(t, wave[:, DRV_OK], 0.5 * rail, T_START_RF, t[-1], rising=True)
    for name, found in (("rise after EN", ok_up), ("fall after the RF stops", ok_down),
                        ("rise after the RF restarts", ok_again)):
        if found.size == 0:
            raise SystemExit(f"driver: DRV_OK has no {name}")

    # resting first-inverter output with no drive, just before the RF restart
    rest = T_START_RF - 1e-9
    at_rest = {column: float(np.interp(rest, t, wave[:, column])) for column in (S1, RAIL, VM, VB)}

    print(f"drvok_rise_ns = {(ok_up[0] - T_ENABLE) * 1e9:.3f}")
    print(f"drvok_fall_ns = {(ok_down[0] - T_STOP_RF) * 1e9:.3f}")
    print(f"drvok_rise_rf_ns = {(ok_again[0] - T_START_RF) * 1e9:.3f}")
    print(f"rest_high_frac = {at_rest[S1] / at_rest[RAIL]:.4f}")
    print(f"vm_rest_v = {at_rest[VM]:.4f}")
    print(f"vb_rest_v = {at_rest[VB]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"driver: {error}")
