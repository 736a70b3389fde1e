* small, extracted by Magic
.subckt small A B G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X2 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 B G VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=
X4 A B sky130_fd_pr__cap_mim_m3_1 l=20 w=30
Cw0 A VSS 1.5e-14
.ends small
