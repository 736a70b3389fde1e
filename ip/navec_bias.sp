* navec cascode bias

.subckt navec_bias VCAS DRV_OK ENI ENB VDRV VSS

* ENB is not used, since the NAND on ENI already holds VCAS off while disabled

* stop unless both ENI and DRV_OK are high
XNP1 STOP0 ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XNP2 STOP0 DRV_OK VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XNN1 STOP0 ENI STACK VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XNN2 STACK DRV_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* buffer STOP0 onto about 2.3 pF of switch and discharge gates
XBP1 RUN STOP0 VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=2
+ ad=11.6 as=23.2 pd=80.58 ps=161.2
XBN1 RUN STOP0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=30 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
XBP2 STOP RUN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=320 nf=8
+ ad=46.4 as=58 pd=322.3 ps=402.9
XBN2 STOP RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4
+ ad=14.5 as=21.75 pd=101.2 ps=151.7

* switch the divider, about 50 ohms on and counted in the top leg
XSW TOP STOP VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=6
+ ad=43.5 as=58 pd=301.7 ps=402.3

* divide VDRV to 0.97 at about 120 uA; the top leg into the decoupling sets the 145 ns ramp
XRT TOP VCAS VSS sky130_fd_pr__res_high_po_5p73 L=6.0
XRB VCAS VSS VSS sky130_fd_pr__res_high_po_0p35 L=13.98

* discharge VCAS below 1 V within 3.5 ns of ENI or DRV_OK falling at ss
XDIS VCAS STOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1100 nf=22
+ ad=159.5 as=174 pd=1106 ps=1207

* decouple VCAS with 56 x 1.8 pF: M2 moves about 20 pC in and out each cycle at ff
XCV01 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV02 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV03 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV04 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV05 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV06 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV07 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV08 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV09 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV10 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV11 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV12 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV13 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV14 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV15 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV16 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV17 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV18 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV19 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV20 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV21 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV22 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV23 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV24 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV25 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV26 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV27 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV28 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV29 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV30 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV31 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV32 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV33 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV34 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV35 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV36 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV37 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV38 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV39 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV40 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV41 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV42 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV43 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV44 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV45 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV46 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV47 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV48 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV49 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV50 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV51 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV52 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV53 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV54 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV55 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCV56 VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* add about 35 pF under the MIM array, so that the ripple stays near 0.15 V at ff
XCM VSS VCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=6000 nf=60
+ ad=870 as=899 pd=6017 ps=6218

* wire estimates
CWVCAS VCAS VSS 50f
CWSTOP STOP VSS 20f

.ends navec_bias
