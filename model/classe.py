# Class-E stage model

"""Periodic steady state of navec's switch stage over one RF period.

The drain node holds three currents that leave it, and their sum is zero at every instant:

    i_switch(v, vg(t)) + dq(v)/dt + i_network(t) = 0

- The switch (M1 under M2) conducts i = Isat x / (1 + |x|^n)^(1/n) with x = v / (Ron Isat), an
  on-resistance that bends into a saturation current with a knee of sharpness n, each against vg, with the gate vg(t) a trapezoid of the measured duty and
  edges. Below ground the off switch conducts through its drain junction, i_reverse(v).
- q(v) is the charge of the effective Cp, the integral of the drain's measured capacitance C(v)
  (M2's output capacitance, the MIM pair and the extracted wiring together).
- The network outside the drain is linear: at harmonic k its impedance Z(k w0) (the feed
  inductor with its loss, the bondwires, the series resonator, the trap and the match, back to
  the chip's VSS) relates the drain voltage to the current that flows into it,
  V_k = E_k + Z_k I_k, with E_0 = VDDPA and E_k = 0 for k > 0.

With i_network = -(i_switch + dq/dt), the drain voltage obeys v = E - Z * (i_switch + dq/dt),
where Z * x is the circular convolution that multiplies harmonic k of x by Z_k. The period is
cut into N samples, the derivative is taken in the frequency domain (j k w0), and Newton's
method solves for the N drain samples. The load's voltage at harmonic k is T_k I_k, with T_k the
network's transimpedance from the drain current to the 50 ohm load.
"""

import math
from dataclasses import dataclass

import numpy as np

from model.measure import _number

F0 = 1.95e9


# switch, drive, capacitance and network

@dataclass
class Switch:
    """On-conductance, saturation current and knee sharpness against the gate level, and the off-state reverse current."""
    gate_v: np.ndarray
    conductance_s: np.ndarray
    isat_a: np.ndarray
    reverse_v: np.ndarray
    reverse_a: np.ndarray
    knee: np.ndarray = None

    def __post_init__(self):
        if self.knee is None:
            self.knee = np.full(np.size(self.gate_v), 2.0)
        for name in ("gate_v", "conductance_s", "isat_a", "reverse_v", "reverse_a", "knee"):
            setattr(self, name, _finite(getattr(self, name), name))
        if self.knee.size != self.gate_v.size or np.any(self.knee < 0.5):
            raise ValueError("the knee column must match the gate column and be at least 0.5")
        if not (self.gate_v.size == self.conductance_s.size == self.isat_a.size) or self.gate_v.size < 2:
            raise ValueError("switch tables need matching gate, conductance and current columns of 2 points or more")
        if np.any(np.diff(self.gate_v) <= 0) or np.any(np.diff(self.reverse_v) <= 0):
            raise ValueError("switch tables must rise in voltage")
        if np.any(self.conductance_s < 0) or np.any(self.isat_a < 0):
            raise ValueError("conductance and saturation current must not be negative")
        if self.reverse_v.size < 2 or self.reverse_v.size != self.reverse_a.size:
            raise ValueError("the reverse table needs matching columns of 2 points or more")

    def current(self, v, vg):
        """Drain current and its slope dI/dV at drain voltages v with the gate at vg."""
        g = np.interp(vg, self.gate_v, self.conductance_s, left=0.0)
        isat = np.interp(vg, self.gate_v, self.isat_a, left=0.0)
        knee = np.interp(vg, self.gate_v, self.knee)
        on = (g > 0) & (isat > 0)
        x = np.where(on, v * g / np.where(on, isat, 1.0), 0.0)
        bend = (1 + np.abs(x) ** knee) ** (1 / knee)
        i = np.where(on, isat * x / bend, 0.0)
        slope = np.where(on, g / (bend * (1 + np.abs(x) ** knee)), 0.0)

        # off-state junction below the table's top (ground)
        below = v < self.reverse_v[-1]
        i = i + np.where(below, np.interp(v, self.reverse_v, self.reverse_a), 0.0)
        reverse_slope = np.diff(self.reverse_a) / np.diff(self.reverse_v)
        index = np.clip(np.searchsorted(self.reverse_v, v) - 1, 0, reverse_slope.size - 1)
        slope = slope + np.where(below, reverse_slope[index], 0.0)
        return i, slope


def ideal_switch(ron_ohm, isat_a=1e6, vhigh=1.0):
    """A switch that conducts 1/ron_ohm above half of vhigh and nothing below, with no junction."""
    gate = np.array([0.0, 0.5 * vhigh - 1e-6, 0.5 * vhigh, 10 * vhigh])
    return Switch(gate_v=gate, conductance_s=np.array([0.0, 0.0, 1 / ron_ohm, 1 / ron_ohm]),
                  isat_a=np.array([0.0, 0.0, isat_a, isat_a]),
                  reverse_v=np.array([-1.0, 0.0]), reverse_a=np.array([0.0, 0.0]))


@dataclass
class Drive:
    """Gate trapezoid: high level, duty at half level, 10 to 90% rise and fall times."""
    vhigh: float
    duty: float
    rise_s: float
    fall_s: float

    def __post_init__(self):
        for name in ("vhigh", "duty", "rise_s", "fall_s"):
            setattr(self, name, _number(getattr(self, name), name))
        if self.vhigh <= 0 or not 0 < self.duty < 1 or self.rise_s < 0 or self.fall_s < 0:
            raise ValueError(f"drive out of range: {self}")
        if (self.rise_s + self.fall_s) / 0.8 / 2 >= min(self.duty, 1 - self.duty) / F0:
            raise ValueError(f"edges too slow for the duty: {self}")

    def gate(self, t):
        """Gate voltage at times t; the rising edge crosses half level at 0, the falling one at duty/f0."""
        period = 1 / F0
        t = np.mod(t, period)
        ramp_rise = max(self.rise_s / 0.8, 1e-15)
        ramp_fall = max(self.fall_s / 0.8, 1e-15)
        rising = np.clip(0.5 + t / ramp_rise, 0, 1)
        falling = np.clip(0.5 - (t - self.duty * period) / ramp_fall, 0, 1)
        rising_next = np.clip(0.5 + (t - period) / ramp_rise, 0, 1)
        return self.vhigh * np.maximum(np.minimum(rising, falling), rising_next)


@dataclass
class Capacitance:
    """Drain capacitance C(v) of the off switch, the MIM pair and the wiring, as a table."""
    v: np.ndarray
    c_f: np.ndarray

    def __post_init__(self):
        self.v = _finite(self.v, "capacitance voltages")
        self.c_f = _finite(self.c_f, "capacitances")
        if self.v.size < 2 or self.v.size != self.c_f.size:
            raise ValueError("the capacitance table needs matching columns of 2 points or more")
        if np.any(np.diff(self.v) <= 0):
            raise ValueError("capacitance voltages must rise")
        if np.any(self.c_f <= 0):
            raise ValueError("capacitances must be positive")
        self._charge = np.concatenate(([0.0], np.cumsum(0.5 * (self.c_f[1:] + self.c_f[:-1]) * np.diff(self.v))))

    def charge(self, v):
        """Charge q(v) from the table's first voltage, and C(v); C is held flat outside the table."""
        c = np.interp(v, self.v, self.c_f)
        inside = np.clip(v, self.v[0], self.v[-1])
        index = np.clip(np.searchsorted(self.v, inside) - 1, 0, self.v.size - 2)
        slope = (self.c_f[index + 1] - self.c_f[index]) / (self.v[index + 1] - self.v[index])
        dv = inside - self.v[index]
        q = self._charge[index] + self.c_f[index] * dv + 0.5 * slope * dv * dv
        q = q + self.c_f[0] * np.minimum(v - self.v[0], 0) + self.c_f[-1] * np.maximum(v - self.v[-1], 0)
        return q, c


def constant_capacitance(c_f):
    return Capacitance(v=np.array([-100.0, 100.0]), c_f=np.array([c_f, c_f]))


@dataclass
class Network:
    """Impedance Z_k and load transimpedance T_k at harmonics k = 0, 1, ... seen from the drain."""
    z_ohm: np.ndarray
    out_ohm: np.ndarray
    rload_ohm: float = 50.0

    def __post_init__(self):
        self.z_ohm = np.asarray(self.z_ohm, dtype=complex).ravel()
        self.out_ohm = np.asarray(self.out_ohm, dtype=complex).ravel()
        if self.z_ohm.size < 2 or self.z_ohm.size != self.out_ohm.size:
            raise ValueError("the network needs Z and T at the same harmonics, DC and at least the fundamental")
        if not (np.all(np.isfinite(self.z_ohm)) and np.all(np.isfinite(self.out_ohm))):
            raise ValueError("the network holds NaN or infinite values")
        if np.any(self.z_ohm.real < -1e-9 * np.abs(self.z_ohm)):
            raise ValueError("a passive network has no negative resistance")
        self.rload_ohm = _number(self.rload_ohm, "load resistance")


# periodic steady state

@dataclass
class Result:
    t: np.ndarray
    v: np.ndarray
    gate: np.ndarray
    i_switch: np.ndarray
    vddpa: float
    pout_w: float
    pdc_w: float
    out_phasors: np.ndarray
    iterations: int

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout_w / 1e-3)

    @property
    def efficiency(self):
        return self.pout_w / self.pdc_w

    @property
    def phase_deg(self):
        return math.degrees(np.angle(self.out_phasors[1]))

    def harmonic_dbc(self, k):
        return 20 * math.log10(abs(self.out_phasors[k]) / abs(self.out_phasors[1]))


def steady_state(switch, drive, capacitance, network, vddpa, samples=256, tolerance=1e-7, iterations=100, start=None):
    """Solve the drain's periodic steady state at supply vddpa, from the drain samples start if given."""
    vddpa = _number(vddpa, "vddpa")
    if vddpa <= 0:
        raise ValueError(f"vddpa must be positive, not {vddpa}")
    if samples % 2 or samples < 16:
        raise ValueError("samples must be an even number of 16 or more")
    n = samples
    t = np.arange(n) / (n * F0)
    gate = drive.gate(t)
    harmonics = n // 2 + 1
    z = _spectrum(network.z_ohm, harmonics)
    jkw = 1j * 2 * math.pi * F0 * np.arange(harmonics)
    jkw[-1] = 0.0

    # circulant matrices of Z and of Z times d/dt
    h = _circulant(np.fft.irfft(z, n))
    hd = _circulant(np.fft.irfft(z * jkw, n))

    def residual(v):
        i, g = switch.current(v, gate)
        q, c = capacitance.charge(v)
        f = v - vddpa + h @ i + hd @ q
        return f, i, g, c

    # start from the supply and take damped Newton steps
    v = np.full(n, vddpa) if start is None else np.asarray(start, dtype=float).copy()
    if v.size != n:
        raise ValueError(f"start holds {v.size} samples, not {n}")
    f, i, g, c = residual(v)
    norm = np.linalg.norm(f)
    for count in range(1, iterations + 1):
        jacobian = np.eye(n) + h * g[None, :] + hd * c[None, :]
        step = np.linalg.solve(jacobian, -f)
        scale = 1.0
        while True:
            trial = v + scale * step
            f_trial, i_trial, g_trial, c_trial = residual(trial)
            norm_trial = np.linalg.norm(f_trial)
            if norm_trial < norm or scale < 1e-3:
                break
            scale *= 0.5
        v, f, i, g, c, norm = trial, f_trial, i_trial, g_trial, c_trial, norm_trial
        if np.max(np.abs(f)) < tolerance * max(vddpa, 1.0):
            break
    else:
        raise ArithmeticError(f"the drain did not converge at VDDPA {vddpa} V: residual {np.max(np.abs(f)):.3g} V")

    # network current and load voltage at each harmonic
    q, _ = capacitance.charge(v)
    i_cap = np.fft.irfft(np.fft.rfft(q) * jkw, n)
    i_network = -(i + i_cap)
    phasors = np.fft.rfft(i_network) / n
    phasors[1:] *= 2
    out = _spectrum(network.out_ohm, harmonics) * phasors
    out[0] = 0.0
    pout = abs(out[1]) ** 2 / (2 * network.rload_ohm)
    pdc = vddpa * float(np.mean(i))
    if pdc <= 0:
        raise ArithmeticError(f"no DC power drawn at VDDPA {vddpa} V")
    return Result(t=t, v=v, gate=gate, i_switch=i, vddpa=vddpa, pout_w=pout, pdc_w=pdc,
                  out_phasors=out, iterations=count)


def supply_sweep(switch, drive, capacitance, network, supplies, samples=256):
    """Steady states at each supply, each started from the last one scaled to its supply."""
    results = []
    for vddpa in supplies:
        start = None if not results else results[-1].v * (vddpa / results[-1].vddpa)
        try:
            results.append(steady_state(switch, drive, capacitance, network, vddpa, samples, start=start))
        except ArithmeticError:
            results.append(steady_state(switch, drive, capacitance, network, vddpa, samples))
    return results


def supply_ripple(switch, drive, capacitance, network, vddpa, ripple_v, step_v=0.02, samples=256, start=None):
    """AM in dB/V and PM in deg/V at vddpa, and the spur level in dBc for a slow ripple of ripple_v peak.

    A ripple a cos(wm t) gives the carrier A (1 + m cos wm t) exp(j b cos wm t), with m the AM and b
    the PM index, so each sideband stands at |m/2 + j b/2| of the carrier."""
    low, high = (steady_state(switch, drive, capacitance, network, vddpa + sign * step_v / 2, samples, start=start)
                 for sign in (-1, 1))
    am = 20 * math.log10(abs(high.out_phasors[1]) / abs(low.out_phasors[1])) / step_v
    pm = math.degrees(np.angle(high.out_phasors[1] / low.out_phasors[1])) / step_v
    middle = steady_state(switch, drive, capacitance, network, vddpa, samples, start=start)
    m = (abs(high.out_phasors[1]) - abs(low.out_phasors[1])) / step_v * ripple_v / abs(middle.out_phasors[1])
    b = math.radians(pm) * ripple_v
    spur = 20 * math.log10(abs(complex(m, b)) / 2)
    return am, pm, spur


# ideal finite-feed Class-E

def ideal_network(r_ohm, feed_h, harmonics=129):
    """Feed inductor to VDDPA in parallel with a lossless series filter tuned to f0 into r_ohm."""
    w0 = 2 * math.pi * F0
    k = np.arange(harmonics)
    z = np.zeros(harmonics, dtype=complex)
    z[1:] = 1j * k[1:] * w0 * feed_h
    z[1] = 1 / (1 / z[1] + 1 / r_ohm)
    out = np.zeros(harmonics, dtype=complex)
    out[1] = z[1]
    return Network(z_ohm=z, out_ohm=out, rload_ohm=r_ohm)


def ideal_design(vdd, power_w):
    """The specification's starting point: R = 1.365 VDD^2/P, w Cp R = 0.685, L = 0.732 R/w."""
    w0 = 2 * math.pi * F0
    r = 1.365 * vdd ** 2 / power_w
    return dict(r_ohm=r, cp_f=0.685 / (w0 * r), feed_h=0.732 * r / w0)


# helpers

def _spectrum(values, harmonics):
    # extend a network's harmonics to the grid; above its last one, hold its reactance's slope
    values = np.asarray(values, dtype=complex)
    if values.size >= harmonics:
        out = values[:harmonics].copy()
    else:
        k = np.arange(harmonics)
        last = values.size - 1
        out = np.concatenate((values, values[last].real + 1j * values[last].imag * k[values.size:] / last))
    out[0] = out[0].real
    out[-1] = out[-1].real
    return out


def _circulant(column):
    n = column.size
    index = (np.arange(n)[:, None] - np.arange(n)[None, :]) % n
    return column[index]


def _finite(values, name):
    values = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold NaN or infinite values")
    return values
