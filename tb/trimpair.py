#!/usr/bin/env python3
# Duty trim pair offset over mismatch

import hashlib
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.circuit import RunError, run_ngspice  # noqa: E402

# Devices that set the trim loop's balance: the bias, the tail, the pair, its loads and the 9/16 reference.
# The loop integrates every other offset away.
DEVICES = ["XPRB", "XRRB", "XNRB", "XNAT", "XNAE", "XNAR", "XNAV", "XPAM", "XPAO", "XNRF"] + \
          [f"XRR{k}" for k in range(1, 17)]
PORTS = ["avg", "vtrim", "ref", "VDRVI", "VSS", "ENI", "ENB", "DRV_OK"]

# Nominal duty from the pa bench at ss_cold (commit 5c52ead) and trim level from the driver bench there
# (commit 80e3822, read from 260 ns). Three more pa runs on scratch copies of the driver, with a source of
# -10, 0 and +10 mV in series with the pair's reference input, gave the duty's sensitivity to the loop's
# balance point on each side. They agree with each other but not with the nominal run, which settles at
# a duty 0.017 higher (see the switch-duty record), so only their differences are used. A changed driver
# fails here until these are measured again.
NOMINAL_DUTY = 0.40309
TRIM_V = 0.802
SENSITIVITY_UP = (0.38390 - 0.38648) / 0.010
SENSITIVITY_DOWN = (0.38806 - 0.38648) / -0.010
DRIVER_HASH = "fcd5b5c3f1cf819b"

SWEEP = 0.08
STEP = 1e-4


class TrimPairError(Exception):
    pass


def driver_text(netlist):
    """navec_driver as one logical line per element, and its hash."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "navec_driver":
            inside = True
        if inside:
            lines.append(" ".join(line.split()))
        if inside and words[0] == ".ends":
            break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise TrimPairError("$SIGNOFF_NETLIST holds no whole subcircuit navec_driver")
    digest = hashlib.sha256("\n".join(line.lower() for line in lines).encode()).hexdigest()[:16]
    return lines, digest


def pair_cell(lines):
    """The trim pair's devices from navec_driver, as a subcircuit of their own."""
    found = {}
    for line in lines[1:-1]:
        name = line.split()[0].upper()
        if name in DEVICES:
            found[name] = line
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise TrimPairError(f"navec_driver lacks {', '.join(missing)}")

    # the loop's balance is avg against ref at the pair, with vtrim at XNAV's drain
    nodes = {name: found[name].split()[1:4] for name in ("XNAR", "XNAV")}
    if nodes["XNAV"][:2] != ["vtrim", "avg"] or nodes["XNAR"][1] != "ref":
        raise TrimPairError(f"the pair is not wired as expected: XNAR {nodes['XNAR']}, XNAV {nodes['XNAV']}")
    return "\n".join([f".subckt trimpair {' '.join(PORTS)}"] + [found[name] for name in DEVICES] + [".ends trimpair", ""])


def deck(header, cell):
    return "\n".join([
        "navec duty trim pair",
        f".include {header}",
        f".include {cell}",
        "",
        "* VDRVI at VDRV, since the rail is in dropout at ss and within 50 mV of it",
        "Vrail VDRVI 0 {vdd}",
        "Veni ENI 0 {vdd}",
        "Venb ENB 0 0",
        "Vok DRV_OK 0 {vdd}",
        f"Vtrim vtrim 0 {TRIM_V}",
        "Vavg avg 0 0",
        "Xpair avg vtrim ref VDRVI 0 ENI ENB DRV_OK trimpair",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let vref = v(ref)",
        "echo \"@ref $&vref\"",
        f"let low = vref - {SWEEP / 2}",
        f"let high = vref + {SWEEP / 2}",
        f"dc Vavg $&low $&high {STEP}",
        "let itrim = i(vtrim)",
        "meas dc balance when itrim=0 cross=1",
        "echo \"@balance $&balance\"",
        "echo \"@end 1\"",
        ".endc",
        ".end",
        "",
    ])


def balance(folder, header, cell, label):
    """The pair's balance point, avg less its nominal reference, in volts."""
    path = folder / f"trimpair_{label}.sp"
    path.write_text(deck(header, cell))
    log, cpu = run_ngspice(path, folder, 1, label)
    values = {}
    for name in ("ref", "balance"):
        found = re.findall(rf"^@{name} (\S+)", log, re.M)
        if len(found) != 1:
            raise TrimPairError(f"run {label} printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values["balance"], values["ref"], cpu


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise TrimPairError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# trim pair at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    # take the pair from the driver that the rows simulate
    lines, digest = driver_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    print(f"# navec_driver hash {digest}", flush=True)
    if digest != DRIVER_HASH:
        raise TrimPairError(f"the nominal duty and sensitivity belong to driver {DRIVER_HASH}; remeasure them")
    cell = folder / "trimpair_cell.spice"
    cell.write_text(pair_cell(lines))

    # the same pair with and without its mismatch draw
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", re.I | re.M)
    if len(switch.findall(header)) != 1:
        raise TrimPairError("$SIGNOFF_HEADER does not set MC_MM_SWITCH exactly once")
    nominal = folder / "trimpair_nominal_header.spice"
    nominal.write_text(switch.sub(r"\g<1>0", header))

    drawn, ref, cpu_drawn = balance(folder, os.environ["SIGNOFF_HEADER"], cell, "sample")
    centre, ref_nominal, cpu_nominal = balance(folder, nominal, cell, "nominal")
    offset = drawn - centre
    shift = (SENSITIVITY_UP if offset > 0 else SENSITIVITY_DOWN) * offset
    print(f"# reference {ref:.5f} V (nominal {ref_nominal:.5f} V), balance {drawn:.5f} V (nominal {centre:.5f} V)")
    print(f"# CPU time {cpu_drawn + cpu_nominal:.1f} s")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"duty_shift = {shift:.5f}")
    print(f"duty = {NOMINAL_DUTY + shift:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimPairError, RunError, ValueError) as error:
        print(f"trimpair: {error}", file=sys.stderr)
        sys.exit(1)
