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
T_STOP_RF = 540 * PERIOD
T_START_RF = 575 * PERIOD
T_END = T_START_RF + 70e-9
T_DUTY = 260e-9
CYCLES = 8
SETTLED = 0.002

# columns of driver.txt, each against the chip's VSS
G1, RAIL, DRV_OK, S1, VM, VB, VTRIM = range(1, 8)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    wave = measure.read_wrdata(os.path.join(folder, "driver.txt"), 8)
    t = wave[:, 0]
    print(f"# driver: {wave.shape[0]} points up to {t[-1] * 1e9:.2f} ns")
    if t[-1] < T_END - 1e-10:
        raise SystemExit(f"driver: the run ends at {t[-1] * 1e9:.2f} ns, before {T_END * 1e9:.2f} ns")

    # Take the thresholds as fractions of VDRVI over the same periods, the rail that M1's gate swings to.
    # Start a quarter period early so that the first rise falls inside the window.
    start = T_DUTY - PERIOD / 4
    stop = start + (CYCLES + 1) * PERIOD
    rail = measure.average(t, wave[:, RAIL], start, stop)
    print(f"# driver: VDRVI {rail:.4f} V over VSS from {start * 1e9:.2f} ns")

    # Take the duty over eight periods, M1 on while G1 is high. DRV_OK rises up to about 155 ns after
    # EN, once the local rail is up, and the trim then takes about 100 ns to settle, so check that the
    # eight periods before give the same duty.
    duty = measure.duty_cycle(t, wave[:, G1], 0.5 * rail, start, CYCLES)
    before = measure.duty_cycle(t, wave[:, G1], 0.5 * rail, start - CYCLES * PERIOD, CYCLES)
    print(f"# driver: duty {before:.5f} over the eight periods before")
    if abs(duty - before) > SETTLED:
        raise SystemExit(f"driver: the duty moved from {before:.5f} to {duty:.5f}, so the trim has not settled")

    # slowest 10 to 90% edges over the same periods
    rises = measure.edge_times(t, wave[:, G1], 0.1 * rail, 0.9 * rail, start, stop)
    falls = measure.edge_times(t, wave[:, G1], 0.9 * rail, 0.1 * rail, start, stop)
    print(f"# driver: {rises.size} rising edges, mean {np.mean(rises) * 1e12:.1f} ps; "
          f"{falls.size} falling, mean {np.mean(falls) * 1e12:.1f} ps")

    # drive detector against EN, RF stop and RF restart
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

    print(f"duty = {duty:.5f}")
    print(f"trim_v = {measure.average(t, wave[:, VTRIM], start, stop):.4f}")
    print(f"edge_rise_ps = {np.max(rises) * 1e12:.2f}")
    print(f"edge_fall_ps = {np.max(falls) * 1e12:.2f}")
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
