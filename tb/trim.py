#!/usr/bin/env python3
"""Duty trim loop margin"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.circuit import RF_PEAK, RunError, circuit_lines, run_ngspice  # noqa: E402

EN_TIME = 2e-9
# The tones run from the start and are read from 480 ns, once DRV_OK is up and VCAS has ramped.
INJECT_START = 0.0
WINDOW_START = 480e-9
WINDOW = 3200e-9
STOP = WINDOW_START + WINDOW
# whole periods of the window, 0.625 to 10 MHz
BASE = 1 / WINDOW
TONES = [2, 3, 4, 6, 8, 12, 16, 24, 32]
# 10 mV: the tones then stand about 20 dB above the loop's own wander in vtrim
AMPLITUDE = 10e-3
# Fit the tones together with a quadratic drift of both sides, and refuse the tones around each
# crossover when a linear drift instead moves one by more than 3 deg or 0.5 dB. The lowest tones
# sit far below the crossover at the fast corners and are not checked there.
DRIFT = 2
PHASE_AGREEMENT = 3.0
GAIN_AGREEMENT = 0.5
MAX_STEP = 5e-12
SAMPLE = 0.1e-9


class TrimError(Exception):
    pass


def frequencies():
    return [count * BASE for count in TONES]


def broken_netlist(text):
    """The cells with the trim device's gate moved to vtrim_loop and a tone source from vtrim to it."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+navec_driver\s", line, re.I)), None)
    if start is None:
        raise TrimError("$SIGNOFF_NETLIST defines no subcircuit navec_driver")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise TrimError("navec_driver has no .ends")

    # find the one kit n-channel device whose gate is vtrim
    gated = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == "vtrim" and "nfet" in words[5].lower():
            gated.append(index)
    if len(gated) != 1:
        raise TrimError(f"navec_driver has {len(gated)} n-channel devices gated by vtrim, expected one")
    words = lines[gated[0]].split()
    words[2] = "vtrim_loop"
    lines[gated[0]] = " ".join(words)

    # inject every tone at once, each starting from zero
    tones = " + ".join(f"sin({2 * math.pi * frequency:.9g} * (time - {INJECT_START:.6g}))"
                       for frequency in frequencies())
    lines.insert(end, f"Binject vtrim_loop vtrim V = (time > {INJECT_START:.6g}) * {AMPLITUDE:.6g} * ({tones})")
    return "\n".join(lines) + "\n", words[0]


def deck(header, netlist, data):
    return "\n".join(circuit_lines("navec duty trim loop", header, netlist) + [
        f"Ven ENSRC 0 PWL(0 0 {EN_TIME - 50e-12:.6g} 0 {EN_TIME + 50e-12:.6g} {{vdd}})",
        f"Brf RFSRC 0 V = {RF_PEAK} * sin(w0 * time)",
        "",
        ".control",
        "set num_threads=1",
        "save v(xpa.xdriver.vtrim) v(xpa.xdriver.vtrim_loop) v(vss)",
        f"tran 1p {STOP:.6g} 0 {MAX_STEP:.6g}",
        "let tend = time[length(time) - 1]",
        "echo \"@end $&tend\"",
        "let returned = v(xpa.xdriver.vtrim) - v(vss)",
        "let driven = v(xpa.xdriver.vtrim_loop) - v(vss)",
        "set wr_singlescale",
        f"wrdata {data} returned driven",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, header, netlist):
    data = folder / "trim.data"
    path = folder / "trim.sp"
    path.write_text(deck(header, netlist, data))
    print(f"# run trim: {1e9 * STOP:.0f} ns of the whole circuit, started", flush=True)
    run_ngspice(path, folder, STOP, "trim")
    return read_data(data)


def read_data(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or len(table) < 100:
        raise TrimError(f"{path} has {table.shape} values, expected three columns")
    return table[:, 0], table[:, 1], table[:, 2]


def tone_fit(grid, wave, drift):
    """Complex amplitude of every tone in one least-squares fit with a polynomial of order drift in time."""
    span = (grid - grid[0]) / WINDOW - 0.5
    columns = [span ** order for order in range(drift + 1)]
    for frequency in frequencies():
        phase = 2 * math.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    tones = fit[drift + 1:]
    residual = wave - basis @ fit
    return tones[0::2] - 1j * tones[1::2], residual


def loop_gain(time, returned, driven, drift=DRIFT):
    """T = -returned/driven at each tone, fitted together with a slow drift of both sides."""
    grid = WINDOW_START + SAMPLE * np.arange(round(WINDOW / SAMPLE))
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise TrimError("the run does not cover the window")
    y, _ = tone_fit(grid, np.interp(grid, time, returned), drift)
    x, _ = tone_fit(grid, np.interp(grid, time, driven), drift)
    return [(frequency, -back / forth) for frequency, back, forth in zip(frequencies(), y, x)]


def check_tones(time, returned, driven):
    """Refuse the tones around each crossover when a drift of the operating point moves them, or when
    their phase is one that no integrating loop gives."""
    plain = loop_gain(time, returned, driven, DRIFT - 1)
    fitted = loop_gain(time, returned, driven)
    found = crossings(fitted)
    if not found:
        raise TrimError("the loop gain does not cross 0 dB between the tones, so its margin is not decided")

    # check the two tones around each crossing and one more on either side
    nearby = {near for _, _, index in found for near in range(index - 1, index + 3) if 0 <= near < len(fitted)}
    for near in sorted(nearby):
        (frequency, one), (_, other) = plain[near], fitted[near]
        shift = math.degrees(abs(np.angle(one / other)))
        step = abs(20 * math.log10(abs(one / other)))
        if shift > PHASE_AGREEMENT or step > GAIN_AGREEMENT:
            raise TrimError(f"the tone at {frequency / 1e6:.2f} MHz moves by {shift:.1f} deg and {step:.2f} dB "
                            f"with the drift's order, so the operating point drifts too much against the tones")
        phase = math.degrees(np.angle(other))
        if not -270 < phase < 0:
            raise TrimError(f"the tone at {frequency / 1e6:.2f} MHz reads {phase:.1f} deg, which no integrating "
                            f"loop gives")


def crossings(gains):
    """Margin, crossover and index of the tone below it at every 0 dB crossing between tones, interpolated
    in log frequency."""
    phases = np.unwrap([np.angle(gain) for _, gain in gains])
    found = []
    for index, ((f1, g1), (f2, g2), p1, p2) in enumerate(zip(gains, gains[1:], phases, phases[1:])):
        m1, m2 = math.log(abs(g1)), math.log(abs(g2))
        if (m1 >= 0 > m2) or (m1 < 0 <= m2):
            share = m1 / (m1 - m2)
            crossover = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            phase = p1 + share * (p2 - p1)
            found.append((180 + math.degrees(phase), crossover, index))
    return found


def margin(gains):
    """Crossover and phase margin at the crossing with the least margin."""
    found = crossings(gains)
    if not found:
        raise TrimError("the loop gain does not cross 0 dB between the tones, so its margin is not decided")
    least, crossover, _ = min(found)
    return crossover, least


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise TrimError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# duty trim loop at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    # break the loop at the trim device's gate
    text, device = broken_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "trim_cells.spice"
    netlist.write_text(text)
    print(f"# loop broken at the gate of {device}, {len(TONES)} tones of {1e3 * AMPLITUDE:g} mV", flush=True)

    time, returned, driven = simulate(folder, os.environ["SIGNOFF_HEADER"], netlist)
    gains = loop_gain(time, returned, driven)
    for frequency, gain in gains:
        print(f"# {frequency / 1e6:6.2f} MHz: {20 * math.log10(abs(gain)):6.1f} dB, {math.degrees(np.angle(gain)):7.1f} deg")
    check_tones(time, returned, driven)
    crossover, phase_margin = margin(gains)
    print(f"trim_v = {np.mean(returned[time >= WINDOW_START]):.4f}")
    print(f"low_gain_db = {20 * math.log10(abs(gains[0][1])):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.2f}")
    print(f"pm_deg = {phase_margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, RunError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
