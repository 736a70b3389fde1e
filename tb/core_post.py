#!/usr/bin/env python3
# navec core figures

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402

F0 = 1.95e9
RLOAD = 50.0


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vddpa = float(os.environ["SIGNOFF_VDDPA"])
    wave = measure.read_wrdata(os.path.join(folder, "core.txt"), 12)
    t = wave[:, 0]

    # judge the last 20 periods, and the 20 before them to show the settling
    t_stop = t[-1]
    t_start = t_stop - 20 / F0
    print(f"# core: {wave.shape[0]} points, window {t_start * 1e9:.2f} to {t_stop * 1e9:.2f} ns")
    out1 = measure.harmonic(t, wave[:, 1], F0, 1, t_start, t_stop)
    early = measure.harmonic(t, wave[:, 1], F0, 1, t_start - 20 / F0, t_start)
    pout = abs(out1) ** 2 / (2 * RLOAD)
    ipa = -measure.average(t, wave[:, 3], t_start, t_stop)

    window = (t >= t_start) & (t <= t_stop)
    drain = wave[window, 5] - wave[window, 7]

    print(f"pout_dbm = {measure.power_dbm(pout):.4f}")
    print(f"pout_early_dbm = {measure.power_dbm(abs(early) ** 2 / (2 * RLOAD)):.4f}")
    print(f"drain_eff_pct = {100 * pout / (vddpa * ipa):.3f}")
    print(f"ipa_ma = {1e3 * ipa:.4f}")
    print(f"vdrain_peak_v = {drain.max():.4f}")


if __name__ == "__main__":
    main()
