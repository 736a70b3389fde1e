* navec enable buffer

.subckt navec_enable EN ENI ENB ENIV ENBV VDRV VDRVI VSS

* pull EN down with about 1 uA, so that an open pin is off
XPD EN VDRV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input inverter, p three times n for a trip point near VDRV/2
XP1 A EN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XN1 A EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive ENI, then ENB from it, each sized for 1 pF of enable gates in under 1 ns
XP2 ENI A VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.7
XN2 ENI A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16
XP3 ENB ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.7
XN3 ENB ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16

* copy ENI and ENB onto VDRVI for the thin-oxide gates, each from the other's phase
* The inputs swing to VDRV, above these stages' own rail, which only holds the PMOS off harder.
XP4 ENIV ENB VDRVI VDRVI sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.7
XN4 ENIV ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16
XP5 ENBV ENI VDRVI VDRVI sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.7
XN5 ENBV ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16

* wire estimates
CWA A VSS 10f
CWENI ENI VSS 150f
CWENB ENB VSS 150f
CWENIV ENIV VSS 150f
CWENBV ENBV VSS 150f

.ends navec_enable
