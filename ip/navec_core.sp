* navec switch core

.subckt navec_core DIN RFOUT VCAS VDRVI VSS lmim=40

* last driver stage, taper 3.5 from the driver; p 760 um and n 260 um keep G1's duty within 0.40 to 0.45
* with M1 at 2160 um, at the cost of slower edges at M1 (81 ps falling at ff_hot against 60 ps of budget)
XPL G1 DIN VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=760 nf=76
+ ad=110.2 as=113.1 pd=782.04 ps=802.62
XNL G1 DIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=260 nf=26
+ ad=37.7 as=40.6 pd=267.54 ps=288.12

* M1, thin-oxide switch: 2160 um holds the drop at the peak within 0.1 V at ss_hot with the drawn
* wire resistance of its source and drain in series (1800 um gave 0.113 V)
* 5 um fingers keep the poly share of the gate resistance near 0.35 ohm; strips of two contact rows
XM1 S2 G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2160 nf=432
+ ad=702 as=728 pd=2440.8 ps=2531.2

* M2, thick-oxide cascode: 5280 um keeps M2 and its wiring within 0.9 of Cp at VDDPA 0.6 V, where M2
* conducts and shows its gate; fingers narrower than 10 um lose the RFOUT path's resistance budget
XM2 RFOUT VCAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5280 nf=528
+ ad=765.6 as=768.5 pd=5433.1 ps=5453.7

* Cp make-up: two MIMs in series, so that each sees about half the drain swing; 40 x 40 um units
* carry 1.6 pF of the 5.0 pF of Cp at tt and set the 14 ohm load
XCP1 RFOUT CPM sky130_fd_pr__cap_mim_m3_1 W=40 L={lmim}
XCP2 CPM VSS sky130_fd_pr__cap_mim_m3_1 W=40 L={lmim}

* midpoint DC path, 10 kohm: 130 ns against the enable edges, 0.1% of Cp's reactance at f0
XRCP CPM VSS VSS sky130_fd_pr__res_high_po_0p35 L=11.5

.ends navec_core
