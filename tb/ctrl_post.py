#!/usr/bin/env python3
# navec supply-control figures

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402
from tb.circuit import PIN_W  # noqa: E402

F0 = 1.95e9
RLOAD = 50.0
STEP_ENDS = [300e-9, 340e-9, 380e-9, 420e-9, 460e-9, 500e-9, 540e-9]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "ctrl.txt"), 8)
    t = wave[:, 0]
    print(f"# ctrl: {wave.shape[0]} points up to {t[-1] * 1e9:.1f} ns")

    # output power over the last 10 periods of each step
    supplies, powers = [], []
    for end in STEP_ENDS:
        start = end - 10 / F0
        supply = measure.average(t, wave[:, 3], start, end)
        out1 = measure.harmonic(t, wave[:, 1], F0, 1, start, end)
        pout = abs(out1) ** 2 / (2 * RLOAD)
        power = measure.power_dbm(pout)
        ipa = -measure.average(t, wave[:, 5], start, end)
        idrv = -measure.average(t, wave[:, 7], start, end)
        pae = measure.pae_pct(pout, supply * ipa + vdd * idrv, PIN_W)
        supplies.append(supply)
        powers.append(power)
        print(f"# vddpa {supply:.3f} V: pout {power:.3f} dBm, pae {pae:.2f} %")

    fit = measure.fit_square_law(supplies, powers)
    print(f"span_db = {fit['span_db']:.4f}")
    print(f"fit_err_db = {fit['fit_err_db']:.4f}")
    print(f"vk_v = {fit['vk']:.4f}")


if __name__ == "__main__":
    main()
