# Duty trim pair bench

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import trimpair  # noqa: E402


def driver(extra=(), drop=()):
    lines = [".subckt navec_driver IN DIN DRV_OK ENI ENB VDRVI VSS llim=20",
             "XRS IN p VSS sky130_fd_pr__res_high_po_1p41 l=1.5",
             "XPRB rbh ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 l=0.15 w=2",
             "XRRB rbh nb VSS sky130_fd_pr__res_high_po_0p35 l=10",
             "XNRB nb nb VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=5",
             "XNAT tail nb tn VSS sky130_fd_pr__nfet_01v8 l=1 w=2",
             "XNAE tn DRV_OK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2",
             "XNAR om ref tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4",
             "XNAV vtrim avg tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5",
             "+ w=4 nf=1",
             "XPAM om om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4",
             "XPAO vtrim om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4",
             "XNRF rf ENI VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4"]
    lines += [f"XRR{k} a{k} a{k + 1} VSS sky130_fd_pr__res_high_po_0p35 l=9.5" for k in range(1, 17)]
    lines = [line for line in lines if line.split()[0] not in drop] + list(extra) + [".ends navec_driver"]
    return "\n".join(["* cells", ".subckt other A B", "R1 A B 1", ".ends"] + lines) + "\n"


def test_pair_is_taken_with_its_continuations():
    lines, digest = trimpair.driver_text(driver())
    cell = trimpair.pair_cell(lines)
    print(cell)
    assert cell.startswith(".subckt trimpair avg vtrim ref VDRVI VSS ENI ENB DRV_OK")
    assert "XNAV vtrim avg tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1" in cell
    assert "XRR16 a16 a17" in cell and "XRS" not in cell and "R1 A B" not in cell
    assert len(digest) == 16


def test_hash_follows_the_driver():
    _, first = trimpair.driver_text(driver())
    _, same = trimpair.driver_text(driver().replace("l=9.5", "L=9.5"))
    _, other = trimpair.driver_text(driver().replace("XNAR om ref tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4",
                                                     "XNAR om ref tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5"))
    assert first == same
    assert first != other


def test_missing_device_fails():
    lines, _ = trimpair.driver_text(driver(drop=("XRR7",)))
    with pytest.raises(trimpair.TrimPairError):
        trimpair.pair_cell(lines)


def test_swapped_pair_fails():
    text = driver().replace("XNAV vtrim avg tail", "XNAV vtrim ref tail").replace("XNAR om ref tail", "XNAR om avg tail")
    lines, _ = trimpair.driver_text(text)
    with pytest.raises(trimpair.TrimPairError):
        trimpair.pair_cell(lines)


def test_no_driver_fails():
    with pytest.raises(trimpair.TrimPairError):
        trimpair.driver_text(".subckt other A B\nR1 A B 1\n.ends\n")
    with pytest.raises(trimpair.TrimPairError):
        trimpair.driver_text(driver().replace(".ends navec_driver", ""))
