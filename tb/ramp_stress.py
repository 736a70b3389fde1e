# navec stress over VDRV ramps

import concurrent.futures
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import worst  # noqa: E402
from tb.circuit import RunError, circuit_lines, run_ngspice  # noqa: E402
from tb.stress import StressError, difference, whole_circuit_checks  # noqa: E402

# Ramps of 30 and 100 us: the reference starts tens of us in, with VDRV near 1.75 V on the 30 us
# ramp and near 1.44 V on the 100 us one, while the local rail's filters still hold VDRVI low. Each
# run goes on for the rail's soft start, about 50 us.
RAMPS = [30e-6, 100e-6]
HOLD = 50e-6
# a step of 2 ns gives a 0.1 us spike fifty points; with 20 ns the solver stepped over most of one
MAX_STEP = 2e-9
PARALLEL = 2


def name_of(ramp):
    return f"ramp{ramp * 1e6:.0f}us"


def deck(ramp, checks):
    """The whole circuit with no RF and EN tied to VDRV, which rises from 0 at the board source."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stop = ramp + HOLD
    nodes = sorted({node for _, _, plus, minus, _ in checks for node in (plus, minus) if node != "0"})
    lines = circuit_lines(f"navec stress over a {ramp * 1e6:.0f} us VDRV ramp", header, netlist,
                          vdrv=f"PWL(0 0 {ramp:.6g} {{vdd}})") + [
        "VEN ENSRC VDRVSRC 0",
        "VRF RFSRC 0 0",
        "",
        ".save " + " ".join(f"v({node})" for node in nodes),
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.6g} 0 {MAX_STEP:.6g}",
        "let tend = time[length(time) - 1]",
        "echo \"@end $&tend\"",
    ]
    for number, (_, _, plus, minus, _) in enumerate(checks):
        lines += [
            f"let d = abs({difference(plus, minus)})",
            f"let p{number} = vecmax(d)",
            f"echo \"@peak {number} $&p{number}\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stop


def simulate(ramp, checks, folder):
    text, stop = deck(ramp, checks)
    name = name_of(ramp)
    path = folder / f"ramp_stress_{name}.sp"
    path.write_text(text)
    print(f"# run {name}: {stop * 1e6:.0f} us, started", flush=True)
    log, cpu = run_ngspice(path, folder, stop, name)
    peaks = {}
    for number, value in re.findall(r"^@peak (\d+) (\S+)", log, re.M):
        try:
            peaks[int(number)] = float(value)
        except ValueError:
            raise StressError(f"run {name}: unreadable peak {value!r}") from None
    if len(peaks) != len(checks):
        raise StressError(f"run {name}: {len(checks) - len(peaks)} peaks were not printed")
    return name, peaks, cpu


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise StressError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# stress over VDRV ramps at corner {os.environ['SIGNOFF_CORNER']}", flush=True)
    _, checks = whole_circuit_checks()

    margins, total = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        try:
            for name, peaks, cpu in pool.map(lambda ramp: simulate(ramp, checks, folder), RAMPS):
                total += cpu
                for number, peak in peaks.items():
                    device, check, _, _, rating = checks[number]
                    margins[(device, check, name, peak, rating)] = rating - peak
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    print(f"# CPU time {total:.0f} s", flush=True)

    for ramp in RAMPS:
        name = name_of(ramp)
        (device, check, _, peak, rating), margin = worst([(key, value) for key, value in margins.items() if key[2] == name])
        print(f"margin_{name}_v = {margin:.4f}")
        print(f"# worst: {device} {check} {name} {peak:.4f} {rating:g}")
    (device, check, name, peak, rating), margin = worst(margins)
    print(f"# worst: {device} {check} {name} {peak:.4f} {rating:g}")
    print(f"margin_v = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, RunError, ValueError) as error:
        print(f"ramp_stress: {error}", file=sys.stderr)
        sys.exit(1)
