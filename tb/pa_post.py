#!/usr/bin/env python3
# navec full-power figures

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure  # noqa: E402
from tb.circuit import PIN_W  # noqa: E402

F0 = 1.95e9
RLOAD = 50.0
CYCLES = 8
SETTLED = 0.002
# figures over the last 40 ns, from 520 ns, once VCAS has settled; the carrier's dips over the last 300 ns
JUDGED = 40e-9
STEADY = 300e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddpa = float(os.environ["SIGNOFF_VDDPA"])
    wave = measure.read_wrdata(os.path.join(folder, "pa.txt"), 18)
    t = wave[:, 0]

    # judge the last 20 periods
    t_stop = t[-1]
    if t_stop - t[0] < STEADY - 1e-12:
        raise SystemExit(f"pa: the saved run covers {1e9 * (t_stop - t[0]):.1f} ns, not the last {1e9 * STEADY:.0f} ns")
    t_start = t_stop - 20 / F0
    print(f"# pa: {wave.shape[0]} points, window {t_start * 1e9:.2f} to {t_stop * 1e9:.2f} ns")
    out1 = measure.harmonic(t, wave[:, 1], F0, 1, t_start, t_stop)
    out2 = measure.harmonic(t, wave[:, 1], F0, 2, t_start, t_stop)
    pout = abs(out1) ** 2 / (2 * RLOAD)
    ipa = -measure.average(t, wave[:, 3], t_start, t_stop)
    idrv = -measure.average(t, wave[:, 5], t_start, t_stop)
    pdc = vddpa * ipa + vdd * idrv

    print(f"carrier_dip_db = {carrier_dip(t, wave[:, 1], t_stop):.4f}")

    window = (t >= t_start) & (t <= t_stop)
    vcas = wave[window, 7] - wave[window, 11]
    drain = wave[window, 9] - wave[window, 11]

    print(f"pout_dbm = {measure.power_dbm(pout):.4f}")
    print(f"pae_pct = {measure.pae_pct(pout, pdc, PIN_W):.4f}")
    print(f"h2_dbc = {20 * math.log10(abs(out2) / abs(out1)):.4f}")
    print(f"pdc_mw = {1e3 * pdc:.4f}")
    print(f"ipa_ma = {1e3 * ipa:.4f}")
    print(f"idrv_ma = {1e3 * idrv:.4f}")
    print(f"vcas_v = {vcas.mean():.4f}")
    print(f"vcas_ripple_v = {vcas.max() - vcas.min():.4f}")
    print(f"vdrain_peak_v = {drain.max():.4f}")
    print(f"trim_v = {wave[window, 17].mean():.4f}")
    gate(t, wave[:, 13], wave[:, 15], t_stop)


def carrier_dip(t, out, t_stop):
    """How far the weakest period of the last 300 ns falls below their median, in dB of the fundamental."""
    period = 1 / F0
    count = math.floor(STEADY * F0 + 1e-6)
    ends = t_stop - period * np.arange(count)
    powers = np.array([abs(measure.harmonic(t, out, F0, 1, end - period, end)) ** 2 for end in ends])
    if np.any(powers <= 0):
        return math.inf
    print(f"# pa: {count} periods, weakest {10 * math.log10(powers.min() / (2 * RLOAD) / 1e-3):.2f} dBm, "
          f"median {10 * math.log10(np.median(powers) / (2 * RLOAD) / 1e-3):.2f} dBm")
    return 10 * math.log10(np.median(powers) / powers.min())


def gate(t, g1, rail, t_stop):
    """Duty and slowest edges at M1's gate over the last eight periods, at fractions of VDRVI."""
    period = 1 / F0
    start = t_stop - (CYCLES + 1) * period
    level = measure.average(t, rail, start, t_stop)
    print(f"# pa: VDRVI {level:.4f} V over VSS")

    # Leave the gate's figures out, so that their rows fail, if the duty still moves; the
    # power figures above stand.
    try:
        duty = measure.duty_cycle(t, g1, 0.5 * level, start, CYCLES)
        early = measure.duty_cycle(t, g1, 0.5 * level, max(t[0], t_stop - JUDGED), CYCLES)
        rises = measure.edge_times(t, g1, 0.1 * level, 0.9 * level, start, t_stop)
        falls = measure.edge_times(t, g1, 0.9 * level, 0.1 * level, start, t_stop)
    except ValueError as error:
        print(f"# pa: no duty or edges at M1's gate: {error}")
        return
    print(f"# pa: duty {early:.5f} over the first eight periods of the last 40 ns")
    if abs(duty - early) > SETTLED:
        print(f"# pa: no duty or edges at M1's gate, since the duty moved by {duty - early:+.5f} over the run")
        return
    print(f"duty = {duty:.5f}")
    print(f"edge_rise_ps = {np.max(rises) * 1e12:.2f}")
    print(f"edge_fall_ps = {np.max(falls) * 1e12:.2f}")


if __name__ == "__main__":
    main()
