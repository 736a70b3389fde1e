* core, extracted by Magic
.subckt core DIN RFOUT VCAS VDRVI VSS
X0 VSS g1 s2 VSS sky130_fd_pr__nfet_01v8 ad=1.625 pd=5.65 as=1.625 ps=5.65 w=5 l=0.15
X1 s2 g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.625 pd=5.65 as=1.625 ps=5.65 w=5 l=0.15
X2 RFOUT VCAS s2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 VDRVI DIN g1 VDRVI sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X4 VSS DIN g1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X5 RFOUT cpm sky130_fd_pr__cap_mim_m3_1 l=20 w=30
Cw0 g1 s2 4e-13
Cw1 s2 VSS 1e-12
.ends core
