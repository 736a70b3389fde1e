# GMSK record on the Class-E model

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

SYMBOL_RATE = 1625e3 / 6
BT = 0.3
MODULATION_INDEX = 0.5
OVERSAMPLE = 16
SAMPLE_RATE = SYMBOL_RATE * OVERSAMPLE
PULSE_SPAN_SYMBOLS = 6
SEED = 1950
RLOAD = 50.0

# analyser filter
RBW = 30e3
FILTER_POLES = 5
OFFSETS = (200e3, 400e3, 600e3)

# supply ramp and records, counted in symbols
VDDPA_LOW = 0.6
VDDPA_HIGH = 1.8
RAMP_SYMBOLS = 8
HOLD_SYMBOLS = 56
CYCLES = 128
STEADY_SYMBOLS = 16384
# Keep every gate this far from the record's ends, because the FFT filter wraps them onto each other.
EDGE_SYMBOLS = 64

# GMSK mask of "Radio transmission and reception", section 4.2.1, mobile station's lowest power
# row, in dB against the carrier reading
MASK_OFFSETS = (0.0, 100e3, 200e3, 250e3, 400e3, 600e3, 1200e3)
MASK_DB = (0.5, 0.5, -30.0, -33.0, -60.0, -60.0, -60.0)

PLOT_SPAN = 1.2e6
PLOT_STEP = 10e3


class SweepError(Exception):
    pass


# model sweep

def read_sweep(path):
    """VDDPA, Pout and output phase from the model bench's model_sweep.csv."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no model sweep, run the model bench first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = ("vddpa_v", "pout_dbm", "phase_deg")
    if not rows or any(name not in rows[0] for name in needed):
        raise SweepError(f"{path}: needs the columns {', '.join(needed)}")
    try:
        table = np.array([[float(row[name]) for name in needed] for row in rows])
    except (TypeError, ValueError):
        raise SweepError(f"{path}: a value is missing or not a number") from None
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: holds NaN or infinite values")
    vddpa, pout, phase = table.T
    if vddpa.size < 3:
        raise SweepError(f"{path}: needs at least 3 supplies, has {vddpa.size}")
    if np.any(np.diff(vddpa) <= 0):
        raise SweepError(f"{path}: VDDPA does not rise from row to row")
    if vddpa[0] > VDDPA_LOW + 1e-6 or vddpa[-1] < VDDPA_HIGH - 1e-6:
        raise SweepError(f"{path}: VDDPA spans {vddpa[0]} to {vddpa[-1]} V, not {VDDPA_LOW} to {VDDPA_HIGH} V")
    return vddpa, pout, phase


def pchip(x, y):
    """Monotone cubic through (x, y), Fritsch and Carlson slopes; returns a function of new x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    step = np.diff(x)
    slope = np.diff(y) / step

    # weighted harmonic mean inside, zero at a local extreme
    tangent = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if slope[k - 1] * slope[k] > 0:
            w1 = 2 * step[k] + step[k - 1]
            w2 = step[k] + 2 * step[k - 1]
            tangent[k] = (w1 + w2) / (w1 / slope[k - 1] + w2 / slope[k])

    # one-sided three-point ends, clipped to keep the shape
    for end, inner, h0, h1, s0, s1 in ((0, 1, step[0], step[1], slope[0], slope[1]),
                                       (-1, -2, step[-1], step[-2], slope[-1], slope[-2])):
        d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
        if np.sign(d) != np.sign(s0):
            d = 0.0
        elif np.sign(s0) != np.sign(s1) and abs(d) > abs(3 * s0):
            d = 3 * s0
        tangent[end] = d

    def evaluate(new_x):
        new_x = np.asarray(new_x, dtype=float)
        k = np.clip(np.searchsorted(x, new_x, side="right") - 1, 0, x.size - 2)
        h = step[k]
        u = (new_x - x[k]) / h
        h00 = (1 + 2 * u) * (1 - u) ** 2
        h10 = u * (1 - u) ** 2
        h01 = u ** 2 * (3 - 2 * u)
        h11 = u ** 2 * (u - 1)
        return h00 * y[k] + h10 * h * tangent[k] + h01 * y[k + 1] + h11 * h * tangent[k + 1]

    return evaluate


# GMSK source

def gaussian_pulse(oversample=OVERSAMPLE, bt=BT, span=PULSE_SPAN_SYMBOLS):
    t = np.arange(-span * oversample // 2, span * oversample // 2 + 1) / oversample
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * bt)
    pulse = np.exp(-t ** 2 / (2 * sigma ** 2))
    return pulse / pulse.sum()


def gmsk_phase(symbols, oversample=OVERSAMPLE, bt=BT, index=MODULATION_INDEX):
    """Phase in radians, oversample samples a symbol, for symbols of +1 and -1."""
    symbols = np.asarray(symbols, dtype=float)
    if symbols.size == 0 or not np.all(np.abs(symbols) == 1):
        raise ValueError("symbols must be +1 or -1")
    nrz = np.repeat(symbols, oversample)

    # filter the NRZ, then integrate pi h a symbol
    frequency = np.convolve(nrz, gaussian_pulse(oversample, bt), mode="same")
    return np.cumsum(frequency) * math.pi * index / oversample


def random_symbols(count, seed=SEED):
    return np.random.default_rng(seed).choice((-1.0, 1.0), size=count)


# supply profiles

def raised_cosine(start, stop, samples):
    u = np.arange(samples) / samples
    return start + (stop - start) * (1 - np.cos(math.pi * u)) / 2


def ramp_record(ramp_symbols=RAMP_SYMBOLS, oversample=OVERSAMPLE):
    """VDDPA over the ramp record, and the gate of its rising ramps."""
    ramp = ramp_symbols * oversample
    hold = HOLD_SYMBOLS * oversample
    edge = EDGE_SYMBOLS * oversample
    parts = [np.full(edge, VDDPA_LOW)]
    gates = [np.zeros(edge, dtype=bool)]
    for _ in range(CYCLES):
        parts += [raised_cosine(VDDPA_LOW, VDDPA_HIGH, ramp), np.full(hold, VDDPA_HIGH),
                  raised_cosine(VDDPA_HIGH, VDDPA_LOW, ramp), np.full(hold, VDDPA_LOW)]
        gates += [np.ones(ramp, dtype=bool), np.zeros(2 * hold + ramp, dtype=bool)]
    parts.append(np.full(edge, VDDPA_LOW))
    gates.append(np.zeros(edge, dtype=bool))
    return np.concatenate(parts), np.concatenate(gates)


def steady_record(oversample=OVERSAMPLE):
    edge = EDGE_SYMBOLS * oversample
    samples = STEADY_SYMBOLS * oversample + 2 * edge
    gate = np.zeros(samples, dtype=bool)
    gate[edge:-edge] = True
    return np.full(samples, VDDPA_HIGH), gate


def envelope(vddpa, phase, sweep, rload=RLOAD):
    """Output envelope in peak volts across rload, from the sweep's AM-AM and AM-PM."""
    supplies, pout_dbm, phase_deg = sweep
    power_w = 1e-3 * 10 ** (pchip(supplies, pout_dbm)(vddpa) / 10)
    return np.sqrt(2 * rload * power_w) * np.exp(1j * (phase + np.radians(pchip(supplies, phase_deg)(vddpa))))


# modulation spectrum

def filter_response(frequency, rbw=RBW, poles=FILTER_POLES):
    """Voltage response of a synchronously tuned filter whose whole 3 dB bandwidth is rbw."""
    pole = rbw / math.sqrt(2 ** (1 / poles) - 1)
    return (1 + (2 * np.asarray(frequency) / pole) ** 2) ** (-poles / 2)


class Analyser:
    """Zero-span readings of a complex envelope through the RBW filter, averaged over a gate.

    The filter is applied with zero phase, so the gate lines up in time with the supply that it
    names."""

    def __init__(self, samples, sample_rate, gate=None, rload=RLOAD):
        samples = np.asarray(samples, dtype=complex).ravel()
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise ValueError("the envelope needs at least 2 finite samples")
        self.spectrum = np.fft.fft(samples)
        self.frequency = np.fft.fftfreq(samples.size, 1 / sample_rate)
        self.gate = np.ones(samples.size, dtype=bool) if gate is None else np.asarray(gate, dtype=bool)
        if self.gate.size != samples.size or not self.gate.any():
            raise ValueError("the gate must match the envelope and hold at least one sample")
        self.rload = rload

    def power_w(self, offset):
        filtered = np.fft.ifft(self.spectrum * filter_response(self.frequency - offset))
        return float(np.mean(np.abs(filtered[self.gate]) ** 2) / (2 * self.rload))

    def relative_db(self, offsets):
        carrier = self.power_w(0.0)
        return np.array([10 * math.log10(max(self.power_w(f), 1e-300) / carrier) for f in offsets])

    def regrowth_db(self, offsets=OFFSETS):
        """Worse side at each offset, dB against the carrier reading."""
        lower = self.relative_db([-f for f in offsets])
        upper = self.relative_db(offsets)
        return np.maximum(lower, upper)


def mask_db(offset):
    return np.interp(np.abs(offset), MASK_OFFSETS, MASK_DB)


# record

def run(sweep, ramp_symbols=RAMP_SYMBOLS):
    print(f"gmsk: building the ramp record ({ramp_symbols}-symbol ramps) and the steady record")
    results = {}
    for name, (vddpa, gate) in (("ramp", ramp_record(ramp_symbols)), ("steady", steady_record())):
        symbols = random_symbols(vddpa.size // OVERSAMPLE, SEED if name == "ramp" else SEED + 1)
        samples = envelope(vddpa, gmsk_phase(symbols), sweep)
        analyser = Analyser(samples, SAMPLE_RATE, gate)
        print(f"gmsk: {name} record, {symbols.size} symbols, {np.count_nonzero(gate) // OVERSAMPLE} gated")
        grid = np.arange(-PLOT_SPAN, PLOT_SPAN + PLOT_STEP / 2, PLOT_STEP)
        results[name] = dict(vddpa=vddpa, gate=gate, samples=samples, regrowth=analyser.regrowth_db(),
                             grid=grid, spectrum=analyser.relative_db(grid),
                             carrier_dbm=10 * math.log10(analyser.power_w(0.0) / 1e-3),
                             mean_dbm=10 * math.log10(np.mean(np.abs(samples[gate]) ** 2) / (2 * RLOAD) / 1e-3))
    return results


def table(results):
    lines = ["| Offset | During the ramp | Steady at 1.8 V | Mask |", "|---|---|---|---|"]
    for k, offset in enumerate(OFFSETS):
        lines.append(f"| {offset / 1e3:.0f} kHz | {results['ramp']['regrowth'][k]:.1f} dB "
                     f"| {results['steady']['regrowth'][k]:.1f} dB | {mask_db(offset):.0f} dB |")
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (spectra, supply) = plt.subplots(1, 2, figsize=(10, 3.8), gridspec_kw=dict(width_ratios=(3, 2)))

    # spectra against the mask
    for name, label, style in (("ramp", "during the ramp", "C3-"), ("steady", "steady at 1.8 V", "C0-")):
        spectra.plot(results[name]["grid"] / 1e3, results[name]["spectrum"], style, lw=1.2, label=label)
    mask_grid = np.linspace(-PLOT_SPAN, PLOT_SPAN, 481)
    spectra.plot(mask_grid / 1e3, mask_db(mask_grid), "k--", lw=1, label="mask, for reference")
    spectra.set_xlabel("Offset from carrier (kHz)")
    spectra.set_ylabel("Power in 30 kHz (dB to carrier reading)")
    spectra.set_ylim(-120, 5)
    spectra.grid(alpha=0.3)
    spectra.legend(fontsize=8, loc="upper right")

    # one ramp cycle
    ramp = results["ramp"]
    start = EDGE_SYMBOLS * OVERSAMPLE
    ramp_symbols = np.count_nonzero(ramp["gate"]) // (CYCLES * OVERSAMPLE)
    cycle = slice(start - 8 * OVERSAMPLE, start + (2 * ramp_symbols + HOLD_SYMBOLS + 8) * OVERSAMPLE)
    t_us = (np.arange(ramp["vddpa"].size)[cycle] - start) / SAMPLE_RATE * 1e6
    power_dbm = 10 * np.log10(np.abs(ramp["samples"][cycle]) ** 2 / (2 * RLOAD) / 1e-3)
    supply.plot(t_us, ramp["vddpa"][cycle], "C2-", label="VDDPA")
    supply.fill_between(t_us, 0.5, 1.9, where=ramp["gate"][cycle], color="C3", alpha=0.15, lw=0)
    supply.set_ylim(0.5, 1.9)
    supply.set_xlabel("Time from ramp start (us)")
    supply.set_ylabel("VDDPA (V)", color="C2")
    power_axis = supply.twinx()
    power_axis.plot(t_us, power_dbm, "C1-", label="Pout")
    power_axis.set_ylabel("Pout (dBm)", color="C1")
    supply.grid(alpha=0.3)
    supply.set_title("First ramp cycle, gate shaded", fontsize=9)

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="GMSK record on the Class-E model")
    parser.add_argument("--sweep", default="build/gmsk_model/spec/model/tt/model_sweep.csv")
    parser.add_argument("--out", default="build/gmsk")
    parser.add_argument("--ramp-symbols", type=int, default=RAMP_SYMBOLS)
    args = parser.parse_args(argv)
    if args.ramp_symbols < 1:
        parser.error("--ramp-symbols must be at least 1")

    try:
        sweep = read_sweep(args.sweep)
    except SweepError as error:
        print(f"gmsk: {error}", file=sys.stderr)
        return 1
    print(f"gmsk: sweep {args.sweep}, {sweep[0].size} supplies")

    results = run(sweep, args.ramp_symbols)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text = table(results)
    (out / "gmsk_table.md").write_text(text + "\n")
    print(f"gmsk: steady output {results['steady']['mean_dbm']:.2f} dBm, "
          f"carrier reading {results['steady']['carrier_dbm']:.2f} dBm in 30 kHz")
    print(f"gmsk: ramp gate output {results['ramp']['mean_dbm']:.2f} dBm, "
          f"carrier reading {results['ramp']['carrier_dbm']:.2f} dBm in 30 kHz")
    print(text)
    plot(results, out / "gmsk.png")
    print(f"gmsk: wrote {out / 'gmsk.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
