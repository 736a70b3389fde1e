* navec supply decoupling

.subckt navec_decap VDRV VDRVI VSS

* raw VDRV, thick-oxide gate capacitance, about 145 pF
* L is 2 um rather than 5 because the channel's series resistance grows with L squared: about 0.07 ohm
* against 0.5 ohm, next to 0.56 ohm of reactance at f0. The kit's quasi-static model does not show it.
XCR VSS VDRV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=25000 nf=250
+ ad=3625 as=3654 pd=25072 ps=25273

* local rail, about 48 pF, thick oxide so that it survives the raw rail until navec_rail separates them
XCI VSS VDRVI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8300 nf=83
+ ad=1218 as=1218 pd=8424 ps=8424

* damping branch on the raw VDRV: 200 pF through 2.4 ohm, close to sqrt(L/C) of the 1 nH bondwire
* against the 193 pF above, so that the 360 MHz supply ring after each enable or drive change dies
* within a cycle instead of adding to the logic's overshoot
XRD VDRV DMP sky130_fd_pr__res_generic_po w=20 l=1
XCD VSS DMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=13800 nf=138
+ ad=2001 as=2030 pd=13840 ps=14040

.ends navec_decap
