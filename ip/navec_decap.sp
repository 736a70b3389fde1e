* navec supply decoupling

.subckt navec_decap VDRV VDRVI VSS

* raw VDRV, thick-oxide gate capacitance, about 300 pF; L 5 keeps the channel's series resistance near 0.3 ohm
XCR VSS VDRV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=10000 nf=100
+ ad=1450 as=1479 pd=10030 ps=10230

* local rail, about 100 pF, thick oxide so that it survives the raw rail until navec_rail separates them
XCI VSS VDRVI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=3300 nf=33
+ ad=493 as=493 pd=3410 ps=3410

.ends navec_decap
