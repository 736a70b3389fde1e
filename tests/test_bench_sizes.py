# Bench copies of the core's sizes

import importlib.util
import os

ROOT = os.path.join(os.path.dirname(__file__), "..")


def size_table():
    spec = importlib.util.spec_from_file_location("navec_core_layout", os.path.join(ROOT, "layout", "navec_core.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instance(path, name):
    """Parameters of one instance line of a deck, continuation lines joined."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{path} holds {len(found)} instances named {name}"
    return {word.split("=")[0].lower(): float(word.split("=")[1]) for word in found[0].split() if "=" in word}


# The stack bench subtracts this pair from Cp, so a stale copy misreads M2's share.
def test_stack_reference_mim_pair_is_the_core_pair():
    layout = size_table()
    for name in ("Xc1", "Xc2"):
        params = instance("tb/stack.sp", name)
        print(f"{name}: W {params['w']:g} L {params['l']:g} against {layout.MIM_W:g} x {layout.MIM_L:g}")
        assert (params["w"], params["l"]) == (layout.MIM_W, layout.MIM_L)


def test_bias_load_is_m2():
    drawn = size_table().DEVICES["XM2"]
    params = instance("tb/bias.sp", "XM2")
    print(f"XM2: W {params['w']:g} nf {params['nf']:g} against {drawn['width']:g} and {drawn['fingers']}")
    assert (params["w"], params["nf"], params["l"]) == (drawn["width"], drawn["fingers"], drawn["length"])
