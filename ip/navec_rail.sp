* navec local rail

.subckt navec_rail_core VDRV VDRVI FB ENI VSS

* invert ENI on the raw rail
XIP ENL ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN ENL ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror the reference current
* The reference runs whether EN is high or low. Its thin-oxide devices then never see more than
* about 1.3 V, whereas switching them off would leave some with the whole of VDRV across them.
XBP1 QA PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP2 QB PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP3 REFC PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP4 NB PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP5 NT PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* form the PTAT current across R1 with eight emitters to one, and the Veb current in RA and RB
XQ1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 EB QE VSS sky130_fd_pr__res_high_po_0p35 L=54
XQ2a VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XRA EA VSS VSS sky130_fd_pr__res_high_po_0p35 L=570
XRB EB VSS VSS sky130_fd_pr__res_high_po_0p35 L=570

* lift QA and QB by about 0.38 V with each branch's whole current, so that thick-oxide inputs can hold them
XRXA QA EA VSS sky130_fd_pr__res_high_po_0p35 L=165
XRXB QB EB VSS sky130_fd_pr__res_high_po_0p35 L=165

* tap REF for the set point, REFC above it and REFL below it for the comparators
XRO1 REFC REF VSS sky130_fd_pr__res_high_po_0p35 L=13
XRO2 REF REFL VSS sky130_fd_pr__res_high_po_0p35 L=7
XRO3 REFL VSS VSS sky130_fd_pr__res_high_po_0p35 L=561

* hold QA and QB equal
XBA1 PG QA BT VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBA2 BD QB BT VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBL1 PG BD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBL2 BD BD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT BT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias the other tails from their own diode, so that their enable edges do not kick the reference
XTN NT NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XTC VSS NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58
XBC PG VDRV sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* start the reference: SX stays high while QA is low and pulls PG down to VSS
XSP SX VSS VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC SX VDRV SM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN SM QA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSS PG SX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare FB with REF
XMA1 MD REF MS1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XMA2 OUT1 FB MS2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XMR1 MS1 MT VSS sky130_fd_pr__res_high_po_0p35 L=20
XMR2 MS2 MT VSS sky130_fd_pr__res_high_po_0p35 L=20
XML1 MD MD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2 OUT1 MD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT MT NT MTS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=160 nf=4
+ ad=23.2 as=34.8 pd=161.16 ps=241.74
XME MTS ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrate, with a zero near 500 kHz
XRZ OUT1 PIZ VSS sky130_fd_pr__res_high_po_0p35 L=30
XCI VSS PIZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1200 nf=4
+ ad=174 as=261 pd=1201.16 ps=1801.74
XMK OUT1 ENL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP OUT1 VSS VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the pass current through the replica MD, about 1/400 of the pass device
XMN G OUT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=1
+ ad=14.5 as=14.5 pd=100.58 ps=100.58
XMD G G MDS VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XRMD VDRV MDS VSS sky130_fd_pr__res_high_po_1p41 L=17
XPG G ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* pass 25 mA at under 50 mV with VDRV at 1.62 V and the gate at VSS
XPASS VDRVI G VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16000 nf=80
+ ad=2320 as=2378 pd=16023.2 ps=16423.8

* detect FB above REFC
* This comparator runs from VDRVI, so that its thin-oxide devices never see VDRV.
XCA1 CD FB CT VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XCA2 OUTC REFC CT VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XCL1 CD CD VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2 OUTC CD VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT CT NT CTS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=240 nf=4
+ ad=34.8 as=52.2 pd=241.16 ps=361.74
XCE CTS ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* square OUTC up, since its low level is the tail node
XSP1 SHB OUTC VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 SHB OUTC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 SHG SHB VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XSN2 SHG SHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* turn the pass device off while FB is above REFC
XOV OVB SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XOL OVB VSS VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU G OVB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 nf=4
+ ad=8.7 as=11.6 pd=62.32 ps=92.9

* pull the gate down while FB is below REFL, for start-up and the RF arrival
XDA1 OUTD FB DT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA2 DD REFL DT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XDL1 OUTD DD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL2 DD DD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT DT NT DTS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16
XDE DTS ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* square OUTD up with a high trip point, since its resting level can sit near 1 V
XDP1 DNB OUTD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN1 DNB OUTD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 DNG DNB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 DNG DNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN G DNG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter REF
XRF VSS REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58

* bleed 200 uA, so that the output pole stays above 30 kHz with no load
XRL VDRVI VSS VSS sky130_fd_pr__res_high_po_0p35 L=9

* decouple VDRVI, about 4 nF
* Thin oxide triples the capacitance of the area, and VDRVI never comes near its rating.
XCO VSS VDRVI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=260000 nf=2600
+ ad=37700 as=37729 pd=260754 ps=260955

.ends navec_rail_core

.subckt navec_rail_divider VDRVI FB VSS
XRD1 VDRVI FB VSS sky130_fd_pr__res_high_po_1p41 L=30
XRD2 FB VSS VSS sky130_fd_pr__res_high_po_1p41 L=64
* filter FB over about 3 ns, so that the shunt sees the rail's level rather than each cycle's ripple
XCD FB VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends navec_rail_divider

.subckt navec_rail VDRV VDRVI ENI VSS
Xcore VDRV VDRVI FB ENI VSS navec_rail_core
Xdivider VDRVI FB VSS navec_rail_divider
.ends navec_rail
