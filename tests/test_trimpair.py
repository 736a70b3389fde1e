# Duty trim pair bench

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import trimpair  # noqa: E402


def driver(extra=(), drop=()):
    lines = [".subckt navec_driver IN DIN DRV_OK ENI ENB VDRVI VSS llim=20 lmix=144",
             "XRS IN p VSS sky130_fd_pr__res_high_po_1p41 l=1.5",
             "XPRB rbh ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 l=0.15 w=2",
             "XRRB rbh nb VSS sky130_fd_pr__res_high_po_0p35 l=10",
             "XNRB nb nb VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=5",
             "XNAT tail nb tn VSS sky130_fd_pr__nfet_01v8 l=1 w=2",
             "XNAE tn DRV_OK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2",
             "XNAR om avg tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=16",
             "XNAV vtrim ref tail VSS sky130_fd_pr__nfet_01v8_lvt l=1",
             "+ w=16 nf=2",
             "XPAM om om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt l=1 w=16",
             "XPAO vtrim om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt l=1 w=16",
             "XNRF rf ENI VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4",
             "XRF1 g1r mx VSS sky130_fd_pr__res_high_po_0p35 l=48",
             "XRMX rmx mx VSS sky130_fd_pr__res_high_po_0p35 l={lmix}",
             "XPMX rmx okb VDRVI VDRVI sky130_fd_pr__pfet_01v8 l=0.15 w=8",
             "XTFN mx DRV_OK avg VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1",
             "XTFP mx okb avg VDRVI sky130_fd_pr__pfet_01v8 l=0.15 w=2",
             "XNAP avg okb ref VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1",
             "XPLR g1r DIN VDRVI VDRVI sky130_fd_pr__pfet_01v8 l=0.15 w=19"]
    lines += [f"XRR{k} a{k} a{k + 1} VSS sky130_fd_pr__res_high_po_0p35 l=9.5" for k in range(1, 17)]
    lines = [line for line in lines if line.split()[0] not in drop] + list(extra) + [".ends navec_driver"]
    return "\n".join(["* cells", ".subckt other A B", "R1 A B 1", ".ends"] + lines) + "\n"


def test_pair_is_taken_with_its_continuations_and_parameters():
    cell, sense = trimpair.pair_cell(trimpair.driver_text(driver()))
    print(cell)
    assert sense == "g1r"
    assert cell.startswith(".subckt trimpair sense vtrim VDRVI VSS ENI ENB DRV_OK okb llim=20 lmix=144\n")
    assert "XNAV vtrim ref tail VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=16 nf=2" in cell
    assert "XRF1 sense mx VSS" in cell and "XRMX rmx mx VSS sky130_fd_pr__res_high_po_0p35 l={lmix}" in cell
    assert "XRR16 a16 a17" in cell
    assert "XRS" not in cell and "R1 A B" not in cell and "XPLR" not in cell


def test_missing_device_fails():
    for name in ("XRR7", "XRMX", "XNAP"):
        with pytest.raises(trimpair.TrimPairError):
            trimpair.pair_cell(trimpair.driver_text(driver(drop=(name,))))


def test_swapped_pair_fails():
    text = driver().replace("XNAV vtrim ref tail", "XNAV vtrim avg tail").replace("XNAR om avg tail", "XNAR om ref tail")
    with pytest.raises(trimpair.TrimPairError):
        trimpair.pair_cell(trimpair.driver_text(text))


def test_miswired_sense_path_fails():
    # the mix resistor on the far side of the pass gate
    text = driver().replace("XRMX rmx mx VSS", "XRMX rmx avg VSS")
    with pytest.raises(trimpair.TrimPairError):
        trimpair.pair_cell(trimpair.driver_text(text))
    # the pass gate from the sense node, bypassing the filter resistor
    text = driver().replace("XTFN mx DRV_OK avg", "XTFN g1r DRV_OK avg")
    with pytest.raises(trimpair.TrimPairError):
        trimpair.pair_cell(trimpair.driver_text(text))


def test_no_driver_fails():
    with pytest.raises(trimpair.TrimPairError):
        trimpair.driver_text(".subckt other A B\nR1 A B 1\n.ends\n")
    with pytest.raises(trimpair.TrimPairError):
        trimpair.driver_text(driver().replace(".ends navec_driver", ""))
