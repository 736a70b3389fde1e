# navec measurements

import math
import os

import numpy as np


def _pair(x, y, names):
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if x.size != y.size:
        raise ValueError(f"{names} lengths differ ({x.size} and {y.size})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{names} hold NaN or infinite values")
    return x, y


def _signal(t, v):
    t, v = _pair(t, v, "time and value")
    if t.size < 2:
        raise ValueError("a signal needs at least 2 points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("signal spans no time")
    return t, v


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _window(t, t_start, t_stop):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start} to {t_stop} lies outside the record {t[0]} to {t[-1]}")
    return t_start, t_stop


def _integral(t, v, x):
    # integrate the piecewise-linear signal exactly from t[0] to each x
    x = np.clip(np.asarray(x, dtype=float), t[0], t[-1])
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    vx = np.interp(x, t, v)
    return cumulative[index] + 0.5 * (v[index] + vx) * (x - t[index])


def _periods(f0, t_start, t_stop):
    f0 = _number(f0, "f0")
    if f0 <= 0:
        raise ValueError(f"f0 must be positive, not {f0}")
    count = math.floor((t_stop - t_start) * f0 + 1e-6)
    if count < 1:
        raise ValueError(f"window {t_start} to {t_stop} holds no whole period of {f0} Hz")
    return f0, count


def harmonic(t, v, f0, n, t_start, t_stop):
    """Complex peak phasor of harmonic n: A cos(n w t + p) gives A exp(jp); n = 0 gives the mean."""
    t, v = _signal(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    f0, count = _periods(f0, t_start, t_stop)
    if int(n) != n or n < 0:
        raise ValueError(f"harmonic number must be a whole number, not {n}")
    n = int(n)

    # resample the last whole periods before t_stop onto a uniform grid
    per_period = max(512, 16 * n)
    samples = per_period * count
    begin = t_stop - count / f0
    grid = begin + np.arange(samples) / (per_period * f0)
    values = np.interp(grid, t, v)

    if n == 0:
        return complex(np.mean(values))
    return complex(2.0 * np.mean(values * np.exp(-2j * np.pi * n * f0 * grid)))


def harmonics_dbc(t, v, f0, t_start, t_stop, n):
    """Level of harmonics 2 to n against the fundamental, in dBc, keyed by harmonic number."""
    if int(n) != n or n < 2:
        raise ValueError(f"need at least the second harmonic, not {n}")
    fundamental = abs(harmonic(t, v, f0, 1, t_start, t_stop))
    if fundamental == 0:
        raise ValueError("the fundamental is zero")
    levels = {}
    for k in range(2, int(n) + 1):
        level = abs(harmonic(t, v, f0, k, t_start, t_stop))
        levels[k] = 20 * math.log10(level / fundamental) if level > 0 else -math.inf
    return levels


def cycle_average(t, v, f0, t_grid):
    """Average of v over the one period ending at each time of t_grid."""
    t, v = _signal(t, v)
    f0 = _number(f0, "f0")
    if f0 <= 0:
        raise ValueError(f"f0 must be positive, not {f0}")
    grid = np.asarray(t_grid, dtype=float).ravel()
    if grid.size == 0:
        raise ValueError("t_grid is empty")
    if not np.all(np.isfinite(grid)):
        raise ValueError("t_grid holds NaN or infinite values")
    period = 1.0 / f0
    slack = 1e-9 * (t[-1] - t[0])
    if np.any(grid - period < t[0] - slack) or np.any(grid > t[-1] + slack):
        raise ValueError("a period of t_grid lies outside the record")
    return (_integral(t, v, grid) - _integral(t, v, grid - period)) * f0


def settle_time(t, v, final, tolerance, t_start):
    """First time after t_start from which |v - final| <= tolerance*|final| for good; inf if never."""
    t, v = _signal(t, v)
    final = _number(final, "final")
    tolerance = _number(tolerance, "tolerance")
    t_start = _number(t_start, "t_start")
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, not {tolerance}")
    if t_start >= t[-1]:
        raise ValueError(f"t_start {t_start} is past the record's end {t[-1]}")
    band = tolerance * abs(final)

    # start the record at t_start
    if t_start > t[0]:
        keep = t > t_start
        v = np.concatenate(([np.interp(t_start, t, v)], v[keep]))
        t = np.concatenate(([t_start], t[keep]))
    return _settle(t, v, final, band)


def _settle(t, v, final, band):
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        return math.inf

    # interpolate the last crossing into the band
    edge = final + band if v[last] > final else final - band
    step = v[last + 1] - v[last]
    fraction = (edge - v[last]) / step if step != 0 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def crossing(t, v, level, t_after, rising=True):
    """First time after t_after at which v crosses level upward (or downward); nan if never."""
    t, v = _signal(t, v)
    level = _number(level, "level")
    t_after = _number(t_after, "t_after")
    keep = np.flatnonzero(t > t_after)
    above = v[keep] > level
    if rising:
        change = np.flatnonzero(~above[:-1] & above[1:])
    else:
        change = np.flatnonzero(above[:-1] & ~above[1:])
    if change.size == 0:
        return math.nan
    i = keep[change[0]]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def crossings(t, v, level, t_start, t_stop, rising=True):
    """Every time in t_start to t_stop at which v crosses level upward (or downward)."""
    t, v = _signal(t, v)
    level = _number(level, "level")
    t_start, t_stop = _window(t, t_start, t_stop)
    above = v > level
    if rising:
        change = np.flatnonzero(~above[:-1] & above[1:])
    else:
        change = np.flatnonzero(above[:-1] & ~above[1:])
    times = t[change] + (level - v[change]) * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    return times[(times >= t_start) & (times <= t_stop)]


def duty_cycle(t, v, level, t_start, cycles):
    """Share of time above level over whole cycles, from the first rising crossing after t_start."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    cycles = int(cycles)
    t, v = _signal(t, v)
    rises = crossings(t, v, level, t_start, t[-1], rising=True)
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising crossings of {level} after {t_start}, need {cycles + 1}")
    rises = rises[:cycles + 1]
    falls = crossings(t, v, level, rises[0], rises[-1], rising=False)

    # one fall between each pair of rises, or the cycles are not clean
    if falls.size != cycles or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise ValueError(f"{falls.size} falling crossings over {cycles} cycles, expected one in each")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def edge_times(t, v, start_level, end_level, t_start, t_stop):
    """Transition time from start_level to end_level of every edge that ends in t_start to t_stop.

    A rising edge has end_level above start_level. Each edge runs from the last crossing of
    start_level to the first crossing of end_level after it, so ringing at either level counts once."""
    t, v = _signal(t, v)
    start_level = _number(start_level, "start_level")
    end_level = _number(end_level, "end_level")
    if start_level == end_level:
        raise ValueError("an edge needs two different levels")
    rising = end_level > start_level
    starts = crossings(t, v, start_level, t[0], t[-1], rising)
    ends = crossings(t, v, end_level, t_start, t_stop, rising)

    # pair each end with the last start before it, and keep the first end of each start
    edges = {}
    for end in ends:
        earlier = starts[starts < end]
        if earlier.size == 0 or earlier[-1] < t_start:
            continue
        edges.setdefault(float(earlier[-1]), float(end))
    if not edges:
        raise ValueError(f"no whole edge from {start_level} to {end_level} in {t_start} to {t_stop}")
    return np.array([end - start for start, end in edges.items()])


def average(t, v, t_start, t_stop):
    """Time average of v over t_start to t_stop, by trapezoid."""
    t, v = _signal(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    area = _integral(t, v, np.array([t_start, t_stop]))
    return float((area[1] - area[0]) / (t_stop - t_start))


def power_dbm(watts):
    """Power in dBm from watts, for a number or an array."""
    values = np.asarray(watts, dtype=float)
    if values.size == 0:
        raise ValueError("no power given")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"power is not finite: {watts}")
    if np.any(values <= 0):
        raise ValueError(f"power must be positive to be shown in dBm, not {watts}")
    levels = 10 * np.log10(values / 1e-3)
    return float(levels) if levels.ndim == 0 else levels


def pae_pct(pout_w, pdc_w, pin_w):
    """Power-added efficiency in percent."""
    pout_w = _number(pout_w, "pout_w")
    pdc_w = _number(pdc_w, "pdc_w")
    pin_w = _number(pin_w, "pin_w")
    if pdc_w <= 0:
        raise ValueError(f"DC power must be positive, not {pdc_w}")
    if pin_w < 0:
        raise ValueError(f"input power must not be negative, not {pin_w}")
    return 100.0 * (pout_w - pin_w) / pdc_w


def fit_square_law(vdd, pout_dbm):
    """Fit Pout = a (VDD - Vk)^2 by least squares in dB; return vk, scale_w (a), span_db and fit_err_db."""
    vdd, measured = _pair(vdd, pout_dbm, "supply and power")
    if vdd.size < 3:
        raise ValueError("a square-law fit needs at least 3 points")
    if np.unique(vdd).size < 3:
        raise ValueError("a square-law fit needs at least 3 distinct supplies")

    # Fit in dB, because the law is judged in dB and a fit in watts would let the top points
    # push the error onto the low ones.
    def residual(knee):
        shape = 20 * np.log10(vdd[None, :] - knee[:, None])
        offset = np.mean(measured[None, :] - shape, axis=1)
        return np.sum((measured[None, :] - shape - offset[:, None]) ** 2, axis=1), offset

    # scan the knee below the smallest supply, then refine by golden section
    low, high = vdd.min(), vdd.max()
    span = high - low
    knees = np.linspace(low - 10 * span, low - 1e-9 * span, 4001)
    errors, _ = residual(knees)
    best = int(np.argmin(errors))
    left = knees[max(best - 1, 0)]
    right = knees[min(best + 1, knees.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        pair, _ = residual(np.array([inner_left, inner_right]))
        if pair[0] <= pair[1]:
            right = inner_right
        else:
            left = inner_left
    knee = 0.5 * (left + right)
    _, offset = residual(np.array([knee]))

    fitted = 20 * np.log10(vdd - knee) + offset[0]
    return dict(vk=float(knee), scale_w=float(1e-3 * 10 ** (offset[0] / 10)),
                span_db=float(measured.max() - measured.min()),
                fit_err_db=float(np.max(np.abs(measured - fitted))))


def worst(items):
    """(name, value) with the smallest value, from a dict or a list of pairs."""
    pairs = list(items.items()) if isinstance(items, dict) else list(items)
    if not pairs:
        raise ValueError("nothing to pick the worst from")
    checked = []
    for pair in pairs:
        try:
            name, value = pair
        except (TypeError, ValueError):
            raise ValueError(f"not a (name, value) pair: {pair!r}") from None
        checked.append((name, _number(value, f"value of {name}")))
    return min(checked, key=lambda pair: pair[1])


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file as an array of shape (rows, columns)."""
    if int(columns) != columns or columns < 1:
        raise ValueError(f"columns must be a positive whole number, not {columns}")
    columns = int(columns)
    if not os.path.isfile(path):
        raise ValueError(f"no wrdata file at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, need at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or infinite values")
    return data
