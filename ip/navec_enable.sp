* navec enable buffer

.subckt navec_enable EN ENI ENB VDRV VSS

* weak pull-down, about 1 uA, so that an open EN pin is off
XPD EN VDRV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input inverter, thick oxide on the raw VDRV
XP1 ENB EN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XN1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* output inverter, drives every block's enable gates (about 1 pF)
XP2 ENI ENB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
XN2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* wire estimates
CWENI ENI VSS 150f
CWENB ENB VSS 150f

.ends navec_enable
