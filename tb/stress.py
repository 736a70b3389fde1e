# navec stress bench

import concurrent.futures
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import worst  # noqa: E402
from tb.circuit import RF_PEAK, RunError, circuit_lines, run_ngspice  # noqa: E402

EDGE = 100e-12
LEAD = 5e-9
RESTART = 300e-9
SETTLE = 400e-9
STEADY = 100e-9
MAX_STEP = 5e-12
F0 = 1.95e9
STOP_GAP = 1e-9
STOP_RECOVERY = 30e-9
SUPPLY_STEP = 0.2
SUPPLY_EDGE = 2e-9
SUPPLY_HOLD = 30e-9
PARALLEL = 2

GROUND = {"0", "gnd"}
CASCODE = "sky130_fd_pr__nfet_g5v0d10v5"
KIT = "sky130_fd_pr__"
KIT_MOS = re.compile(KIT + r"(special_)?[np]fet")
KIT_CAP = re.compile(KIT + r"cap_")


class StressError(Exception):
    pass


# netlist reading

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and .include followed."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from None

    lines = []
    control = False
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s|//", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        if first in (".include", ".inc"):
            included = line.split(None, 1)[1].strip().strip("\"'")
            lines += logical_lines(path.parent / included, seen)
            continue
        lines.append(line)
    return lines


def read_subcircuits(paths):
    """Every .subckt in the files, by lower-case name."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = Subcircuit(words[1], ports)
                found.setdefault(current.name, current)
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current.elements.append(words)
    return found


def instance_parts(words):
    """Nodes and subcircuit name of an X line."""
    plain = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    if len(plain) < 2:
        raise StressError(f"cannot read instance {' '.join(words)}")
    return plain[:-1], plain[-1]


# device flattening

@dataclass
class Device:
    name: str
    model: str
    kind: str
    nodes: list


def flatten(subcircuits, top, prefix, nodes, ratings, devices, unjudged):
    """Collect every rated device under one instance, with ngspice's flat node names."""
    cell = subcircuits[top]
    if len(nodes) != len(cell.ports):
        raise StressError(f"{prefix.rstrip('.')} connects {len(nodes)} nodes to {top}, which has {len(cell.ports)} ports")
    mapping = dict(zip(cell.ports, nodes))

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, prefix + name)

    for words in cell.elements:
        letter, name = words[0][0], prefix + words[0]
        if letter == "x":
            pins, model = instance_parts(words)
            pins = [node(pin) for pin in pins]
            if model in ratings["mos"]:
                devices.append(Device(name, model, "mos", pins[:4]))
            elif model in ratings["cap"]:
                devices.append(Device(name, model, "cap", pins[:2]))
            elif model in subcircuits:
                flatten(subcircuits, model, name + ".", pins, ratings, devices, unjudged)
            elif KIT_MOS.match(model) or KIT_CAP.match(model):
                raise StressError(f"{name}: model {model} has no rating in tb/ratings.toml")
            elif model.startswith(KIT):
                unjudged.append(name)
            else:
                raise StressError(f"{name}: subcircuit {model} is not defined in the netlist")
        elif letter == "m":
            if len(words) < 6:
                raise StressError(f"cannot read MOSFET {' '.join(words)}")
            model = words[5]
            if model not in ratings["mos"]:
                raise StressError(f"{name}: model {model} has no rating in tb/ratings.toml")
            devices.append(Device(name, model, "mos", [node(pin) for pin in words[1:5]]))
        elif letter == "c" and len(words) > 3 and words[3].startswith(KIT):
            if words[3] not in ratings["cap"]:
                raise StressError(f"{name}: model {words[3]} has no rating in tb/ratings.toml")
            devices.append(Device(name, words[3], "cap", [node(pin) for pin in words[1:3]]))
        else:
            unjudged.append(name)


def read_ratings():
    with open(ROOT / "tb" / "ratings.toml", "rb") as handle:
        table = tomllib.load(handle)
    ratings = {"mos": {}, "cap": {}}
    for kind in ratings:
        for model, values in table.get(kind, {}).items():
            ratings[kind][model.lower()] = values
    if not ratings["mos"] or not ratings["cap"]:
        raise StressError("tb/ratings.toml lists no MOSFET or no capacitor")
    return ratings


def checks_of(devices, ratings):
    """(device, check, plus node, minus node, rating) for every voltage held to a rating."""
    checks = []
    for device in devices:
        rating = ratings[device.kind][device.model]
        if device.kind == "mos":
            drain, gate, source = device.nodes[:3]
            pairs = [("vds", drain, source), ("vgs", gate, source), ("vgd", gate, drain)]
        else:
            pairs = [("v", device.nodes[0], device.nodes[1])]
        for check, plus, minus in pairs:
            if check not in rating:
                raise StressError(f"tb/ratings.toml gives {device.model} no {check}")
            checks.append((device.name, check, plus, minus, float(rating[check])))
    return checks


def whole_circuit_checks():
    """Every rated device of the whole circuit in $SIGNOFF_NETLIST, and its checks."""
    ratings = read_ratings()
    cells = read_subcircuits([os.environ["SIGNOFF_NETLIST"]])
    top = read_subcircuits([ROOT / "ip" / "navec.sp"])
    if "navec" not in top:
        raise StressError("ip/navec.sp defines no subcircuit navec")
    missing = sorted({instance_parts(words)[1] for words in top["navec"].elements if words[0].startswith("x")} - set(cells))
    if missing:
        raise StressError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}; list every block in the bench's cell key")
    cells["navec"] = top["navec"]
    devices, unjudged = [], []
    flatten(cells, "navec", "xpa.", ["rfin", "rfout", "en", "vdrv", "vss"], ratings, devices, unjudged)
    if not devices:
        raise StressError("no rated device found")
    checks = checks_of(devices, ratings)
    print(f"# {len(devices)} rated devices, {len(checks)} checks; {len(unjudged)} resistors and wire estimates have no rating", flush=True)
    return devices, checks


def difference(plus, minus):
    """ngspice's expression for the voltage from minus to plus, either of which may be ground."""
    if plus == minus:
        return "0 * time"
    if minus == "0":
        return f"v({plus})"
    if plus == "0":
        return f"-v({minus})"
    return f"v({plus}) - v({minus})"


# sequences

@dataclass
class Run:
    name: str
    en: int
    rf: int
    steps: list


def gap(sequence, signal, length, phase=None):
    return (sequence, [(0.0, signal, 0), (length, signal, 1)], length + RESTART, phase)


def stop(sequence, phase):
    """A short RF gap at one phase of the cycle, short enough that DRV_OK and VCAS stay up."""
    return (sequence, [(0.0, "rf", 0), (STOP_GAP, "rf", 1)], STOP_GAP + STOP_RECOVERY, phase)


def supply_step(sequence, change, phase):
    """VDDPA moved by change volts in SUPPLY_EDGE with the RF running, as the power control does."""
    return (sequence, [(0.0, "pa", change)], SUPPLY_EDGE + SUPPLY_HOLD, phase)


# Stops land at phases k/8 + 0.09 of the RF source's cycle, so that one of them falls in 0.81 to 0.88,
# where the coupling capacitor holds g1 above its trip and can stretch M1's last pulse.
PHASES = [k / 8 + 0.09 for k in range(8)]

RUNS = [
    Run("enable", en=0, rf=1, steps=[
        ("en_rise", [(0.0, "en", 1)], SETTLE),
        ("steady", [], STEADY),
        *[stop(f"rf_stop_{round(100 * phase):02d}", phase) for phase in PHASES],
        gap("rf_gap_30ns", "rf", 30e-9, PHASES[2]),
    ]),
    Run("drive", en=0, rf=0, steps=[
        ("rf_after_en", [(0.0, "en", 1), (50e-9, "rf", 1)], 50e-9 + RESTART),
        gap("rf_gap_10ns", "rf", 10e-9, PHASES[4]),
        gap("rf_gap_3ns", "rf", 3e-9, PHASES[6]),
        supply_step("vddpa_down", -SUPPLY_STEP, PHASES[0]),
        supply_step("vddpa_up", 0.0, PHASES[4]),
    ]),
    Run("enable_low", en=0, rf=1, steps=[
        ("en_rise", [(0.0, "en", 1)], SETTLE),
        gap("en_low_100ns", "en", 100e-9, PHASES[0]),
        gap("en_low_30ns", "en", 30e-9, PHASES[2]),
    ]),
    Run("enable_pulse", en=0, rf=1, steps=[
        ("en_rise", [(0.0, "en", 1)], SETTLE),
        gap("en_low_10ns", "en", 10e-9, PHASES[4]),
        gap("en_low_3ns", "en", 3e-9, PHASES[6]),
        gap("en_low_1ns", "en", 1e-9, PHASES[7]),
    ]),
]


def timeline(run):
    """Windows of each step and the PWL corners of EN, the RF gate and VDDPA (volts from its corner value)."""
    levels = {"en": [(0.0, run.en)], "rf": [(0.0, run.rf)], "pa": [(0.0, 0.0)]}
    windows, start = [], LEAD
    for sequence, events, length, *phase in run.steps:
        # delay the step to the next instant at its phase of the RF cycle
        if phase and phase[0] is not None:
            period = 1 / F0
            start = (math.floor(start / period - phase[0]) + 1 + phase[0]) * period
        for offset, signal, level in events:
            time = start + offset
            edge = SUPPLY_EDGE if signal == "pa" else EDGE
            levels[signal] += [(time, levels[signal][-1][1]), (time + edge, level)]
        windows.append((sequence, 0.0 if not windows else start, start + length))
        start += length
    return windows, start, levels


def pwl(corners, value):
    return "PWL(" + " ".join(f"{time:.6g} {value(level)}" for time, level in corners) + ")"


def deck(run, checks):
    windows, stop, levels = timeline(run)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    nodes = sorted({node for _, _, plus, minus, _ in checks for node in (plus, minus) if node != "0"})

    # build the bench around the whole circuit, saving only the judged nodes
    supply = pwl(levels["pa"], lambda level: f"{{vddpa{level:+.6g}}}")
    lines = circuit_lines(f"navec stress {run.name}", header, netlist, supply) + [
        f"VEN ENSRC 0 {pwl(levels['en'], lambda level: '{vdd}' if level else 0)}",
        f"VGATE rfgate 0 {pwl(levels['rf'], lambda level: 1 if level else 0)}",
        f"BRF RFSRC 0 V = {RF_PEAK} * sin(w0 * time) * v(rfgate)",
        "",
        ".save " + " ".join(f"v({node})" for node in nodes),
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
        "let tend = time[length(time) - 1]",
        "echo \"@end $&tend\"",
    ]
    # mask each sequence's window, then take every peak inside ngspice
    for index, (_, start, end) in enumerate(windows):
        lines.append(f"let w{index} = (time ge {start:.6g}) * (time le {end:.6g})")
    for number, (_, _, plus, minus, _) in enumerate(checks):
        lines.append(f"let d = abs({difference(plus, minus)})")
        for index in range(len(windows)):
            lines.append(f"let p{number}_{index} = vecmax(d * w{index})")
            lines.append(f"echo \"@peak {number} {index} $&p{number}_{index}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), windows, stop


def simulate(run, checks, folder):
    text, windows, stop = deck(run, checks)
    path = folder / f"stress_{run.name}.sp"
    path.write_text(text)
    print(f"# run {run.name}: {stop * 1e9:.0f} ns, {len(windows)} sequences, started", flush=True)
    log, cpu = run_ngspice(path, folder, stop, run.name)
    return read_peaks(run, log, windows, len(checks)), cpu


def read_peaks(run, text, windows, count):
    peaks = {}
    for number, index, value in re.findall(r"^@peak (\d+) (\d+) (\S+)", text, re.M):
        try:
            peaks[int(number), int(index)] = float(value)
        except ValueError:
            raise StressError(f"run {run.name}: unreadable peak {value!r}") from None
    missing = count * len(windows) - len(peaks)
    if missing:
        raise StressError(f"run {run.name}: {missing} peaks were not printed")
    return {(number, windows[index][0]): value for (number, index), value in peaks.items()}


# main

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise StressError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# stress at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    devices, checks = whole_circuit_checks()

    # simulate the sequences, two at a time
    peaks, total = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        try:
            for found, cpu in pool.map(lambda run: simulate(run, checks, folder), RUNS):
                peaks.update(found)
                total += cpu
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    print(f"# CPU time {total:.0f} s", flush=True)

    # pick the least margin of each sequence and of all
    margins = {}
    for (number, sequence), peak in peaks.items():
        device, check, _, _, rating = checks[number]
        margins[(device, check, sequence, peak, rating)] = rating - peak
    sequences = list(dict.fromkeys(step[0] for run in RUNS for step in run.steps))
    for sequence in sequences:
        (device, check, _, peak, rating), margin = worst([(key, value) for key, value in margins.items() if key[2] == sequence])
        print(f"margin_{sequence}_v = {margin:.4f}")
        print(f"# worst: {device} {check} {sequence} {peak:.4f} {rating:g}")

    # restarts after RF gaps and EN-low pulses, judged on their own
    restarts = [(key, value) for key, value in margins.items() if key[2].startswith(("rf_gap", "rf_stop", "en_low"))]
    (device, check, sequence, peak, rating), margin = worst(restarts)
    print(f"margin_restart_v = {margin:.4f}")
    print(f"# worst restart: {device} {check} {sequence} {peak:.4f} {rating:g}")

    # the cascode alone over the same restarts: the core's thick-oxide n-channel devices, since an
    # extracted core names its devices by number
    names = {device.name for device in devices if device.name.startswith("xpa.xcore.") and device.model == CASCODE}
    if not names:
        raise StressError(f"no {CASCODE} device found in the core")
    cascode = [(key, value) for key, value in restarts if key[0] in names]
    (device, check, sequence, peak, rating), margin = worst(cascode)
    print(f"margin_m2_restart_v = {margin:.4f}")
    print(f"# worst cascode restart: {device} {check} {sequence} {peak:.4f} {rating:g}")

    (device, check, sequence, peak, rating), margin = worst(margins)
    print(f"# worst: {device} {check} {sequence} {peak:.4f} {rating:g}")
    print(f"margin_v = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, RunError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
