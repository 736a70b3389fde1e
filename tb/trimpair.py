#!/usr/bin/env python3
# Duty trim pair offset over mismatch, as a shift of the duty at M1's gate

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.circuit import RunError, run_ngspice  # noqa: E402

# Devices that set the trim loop's balance: the bias, the tail, the pair, its loads, the 9/16 reference and
# the sense path from the replica's output g1r to the pair (the filter, the mix with VDRVI and the pass
# gate). The loop integrates every other offset away. Nothing of the circuit is typed in here: the
# devices, their sizes and the driver's parameters come from $SIGNOFF_NETLIST.
DEVICES = ["XPRB", "XRRB", "XNRB", "XNAT", "XNAE", "XNAR", "XNAV", "XPAM", "XPAO", "XNRF",
           "XTFN", "XTFP", "XRF1", "XRMX", "XPMX", "XNAP"] + [f"XRR{k}" for k in range(1, 17)]
PORTS = ["sense", "vtrim", "VDRVI", "VSS", "ENI", "ENB", "DRV_OK", "okb"]
STEP = 5e-4


class TrimPairError(Exception):
    pass


def driver_text(netlist):
    """navec_driver as one logical line per element, with its .subckt line first and .ends last."""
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
    return lines


def pair_cell(lines):
    """The trim pair and its sense path from navec_driver, as a subcircuit of their own, and the sense node."""
    found = {}
    for line in lines[1:-1]:
        name = line.split()[0].upper()
        if name in DEVICES:
            found[name] = line
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise TrimPairError(f"navec_driver lacks {', '.join(missing)}")

    # the loop's balance is avg against ref at the pair, with vtrim at the drain of XNAV, whose gate is ref;
    # avg is reached from the sense node through the filter resistor XRF1, the mix node and the pass gate
    nodes = {name: found[name].split()[1:4] for name in DEVICES}
    if nodes["XNAV"][:2] != ["vtrim", "ref"] or nodes["XNAR"][1] != "avg":
        raise TrimPairError(f"the pair is not wired as expected: XNAR {nodes['XNAR']}, XNAV {nodes['XNAV']}")
    if nodes["XNAP"][:3] != ["avg", "okb", "ref"]:
        raise TrimPairError(f"the park switch XNAP is not wired as expected: {nodes['XNAP']}")
    sense, mix = nodes["XRF1"][:2]
    if mix not in nodes["XRMX"][:2] or sorted([nodes["XTFN"][0], nodes["XTFN"][2]]) != sorted([mix, "avg"]) \
            or sorted([nodes["XTFP"][0], nodes["XTFP"][2]]) != sorted([mix, "avg"]):
        raise TrimPairError(f"the sense path is not wired as expected: XRF1 {nodes['XRF1']}, XRMX {nodes['XRMX']}, "
                            f"XTFN {nodes['XTFN']}, XTFP {nodes['XTFP']}")

    # the driver's own parameters (trim and mix sizes), so that every size is the simulated one
    params = [word for word in lines[0].split()[2:] if "=" in word]
    body = [re.sub(rf"(?<=\s){re.escape(sense)}(?=\s)", "sense", f" {found[name]} ").strip() for name in DEVICES]
    header = " ".join([".subckt trimpair"] + PORTS + params)
    return "\n".join([header] + body + [".ends trimpair", ""]), sense


def deck(header, cell):
    return "\n".join([
        "navec duty trim pair",
        f".include {header}",
        f".include {cell}",
        "",
        "* VDRVI at VDRV, since the rail is in dropout at ss and within 50 mV of it; DRV_OK high, okb low",
        "Vrail VDRVI 0 {vdd}",
        "Veni ENI 0 {vdd}",
        "Venb ENB 0 0",
        "Vok DRV_OK 0 {vdd}",
        "Vokb okb 0 0",
        "Vtrim vtrim 0 0",
        "Vsense sense 0 0",
        "Xpair sense vtrim VDRVI 0 ENI ENB DRV_OK okb trimpair",
        "",
        ".control",
        "set num_threads=1",
        "* hold vtrim at the bias gate nb, the level that the driver presets it to at each start",
        "op",
        "let vnb = v(xpair.nb)",
        "echo \"@nb $&vnb\"",
        "alter Vtrim dc = $&vnb",
        "let low = 0.2 * v(VDRVI)",
        "let high = 0.7 * v(VDRVI)",
        f"dc Vsense $&low $&high {STEP}",
        "let itrim = i(Vtrim)",
        "meas dc balance when itrim=0 cross=1",
        "echo \"@balance $&balance\"",
        "echo \"@end 1\"",
        ".endc",
        ".end",
        "",
    ])


def balance(folder, header, cell, label):
    """The sense node's DC level at which the pair's output current is zero, and nb, in volts."""
    path = folder / f"trimpair_{label}.sp"
    path.write_text(deck(header, cell))
    log, cpu = run_ngspice(path, folder, 1, label)
    values = {}
    for name in ("nb", "balance"):
        found = re.findall(rf"^@{name} (\S+)", log, re.M)
        if len(found) != 1:
            raise TrimPairError(f"run {label} printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values["balance"], values["nb"], cpu


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise TrimPairError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdrvi = float(os.environ["SIGNOFF_VDD"])
    print(f"# trim pair at corner {os.environ['SIGNOFF_CORNER']}", flush=True)

    # take the pair and its sense path from the driver that the rows simulate
    lines = driver_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    text, sense = pair_cell(lines)
    print(f"# sense node {sense}", flush=True)
    cell = folder / "trimpair_cell.spice"
    cell.write_text(text)

    # the same pair with and without its mismatch draw
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", re.I | re.M)
    if len(switch.findall(header)) != 1:
        raise TrimPairError("$SIGNOFF_HEADER does not set MC_MM_SWITCH exactly once")
    nominal = folder / "trimpair_nominal_header.spice"
    nominal.write_text(switch.sub(r"\g<1>0", header))

    drawn, nb, cpu_drawn = balance(folder, os.environ["SIGNOFF_HEADER"], cell, "sample")
    centre, nb_nominal, cpu_nominal = balance(folder, nominal, cell, "nominal")
    offset = drawn - centre

    # The loop holds the sense node's average at the balance point, and the sense node is a copy of M1's
    # gate swinging from VSS to VDRVI, so a shift dV of the balance moves the duty by dV / VDRVI to first
    # order (less where the loop has less authority over the pulse).
    print(f"# vtrim held at nb {nb:.5f} V (nominal {nb_nominal:.5f} V)")
    print(f"# balance {drawn:.5f} V (nominal {centre:.5f} V), VDRVI {vdrvi:.4f} V")
    print(f"# CPU time {cpu_drawn + cpu_nominal:.1f} s")
    print(f"balance_frac = {centre / vdrvi:.5f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"duty_shift = {offset / vdrvi:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimPairError, RunError, ValueError) as error:
        print(f"trimpair: {error}", file=sys.stderr)
        sys.exit(1)
