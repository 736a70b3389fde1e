* navec local rail

.subckt navec_rail_core VDRV VDRVI FB ENI VSS

* invert ENI on the raw rail
XIP ENL ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN ENL ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror the reference current
* The reference runs whether EN is high or low, so that REF is valid before EN rises.
XBP1 QA PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP2 QB PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP3 REFS PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP4 NB PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP5 NT PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=32 nf=4
+ ad=6.96 as=9.28 pd=35.48 ps=52.64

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

* tap REF for the set point and REFS about 1.4% above it for the shunt
XRO1 REFS REF VSS sky130_fd_pr__res_high_po_0p35 L=8
XRO2 REF VSS VSS sky130_fd_pr__res_high_po_0p35 L=568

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

* bias the other tails from their own diode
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
XMA1 MD REF MS1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
XMA2 OUT1 FB MS2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
XMR1 MS1 MT VSS sky130_fd_pr__res_high_po_0p35 L=3
XMR2 MS2 MT VSS sky130_fd_pr__res_high_po_0p35 L=3
XML1 MD MD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
XML2 OUT1 MD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=2 W=80 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
* The tails run whether EN is high or low, since switching them kicks REF through NT and PG.
XMT MT NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=160 nf=4
+ ad=23.2 as=34.8 pd=161.16 ps=241.74

* integrate, with a zero near 800 kHz
XRZ OUT1 PIZ VSS sky130_fd_pr__res_high_po_0p35 L=6
XCI VSS PIZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=3000 nf=10
+ ad=435 as=522 pd=3001.16 ps=3601.74
* hold OUT1 near MN's threshold while disabled, so that the integrator starts near its working level
* XKN is ten times MN and takes about 100 uA, more than the amplifier can push into VB.
XMK OUT1 ENL VB VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16
XKP VB PG VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=4 W=320 nf=8
+ ad=46.4 as=58 pd=330.32 ps=440.4
XKN VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=4
+ ad=14.5 as=17.4 pd=102.32 ps=133.48
XMP OUT1 VSS VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set the pass current through the replica MD, 1/50 of the pass device
* RMD keeps MD's own current bounded once G nears VSS in dropout.
XMN G OUT1 MNS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* limit MN to about 0.8 mA, which sets the gate drive in dropout and the pass current at start-up
XML MNS VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=800 nf=20
+ ad=116 as=121.8 pd=816 ps=857.4
XMD G G MDS VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=320 nf=4
+ ad=46.4 as=58 pd=322.32 ps=483.48
XRMD VDRV MDS VSS sky130_fd_pr__res_high_po_1p41 L=4
XPG G ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* pass 25 mA at under 50 mV with VDRV at 1.62 V and the gate at VSS
XPASS VDRVI G VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16000 nf=80
+ ad=2320 as=2378 pd=16023.2 ps=16423.8

* filter REF and REFS against the amplifiers' kickback
XRF VSS REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58
XRFS VSS REFS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58

* compare FB with REFS, on VDRVI
XHA1 HD FB HC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XHA2 HB REFS HC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
XHT HC NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=240 nf=4
+ ad=34.8 as=52.2 pd=241.16 ps=361.74

* mirror each side's current five times, FB's into HX and REFS's into a sink at HX, so that
* only FB's excess over REFS reaches the shunt's replica, 1/600 of the shunt
XHP1 HD HD VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4
+ ad=4.64 as=6.96 pd=34.32 ps=52.48
XHP2 HX HD VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=20
+ ad=23.2 as=25.52 pd=167.32 ps=188.06
XHPB HB HB VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4
+ ad=4.64 as=6.96 pd=34.32 ps=52.48
XHPS HQ HB VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160 nf=20
+ ad=23.2 as=25.52 pd=167.32 ps=188.06
XHQ HQ HQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* XHR is a tenth wider than XHQ, so that the shunt stays off with FB and REFS equal
XHR HX HQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=22 nf=2
+ ad=3.19 as=6.38 pd=22.58 ps=45.16
XHN HX HX VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2.5 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* sink about 1 uA at HX, so that XHP2's leakage when hot does not reach the shunt
XHL HX NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge the integrator with a copy of the shunt's current, so that the series loop takes
* back the load within tens of ns and the shunt does not burn it for the integrator's whole slew
XHK PIZ HX VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2.5 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* shunt VDRVI to VSS
XSH VDRVI HX VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1500 nf=50
+ ad=217.5 as=226.2 pd=1558 ps=1615

* decouple VDRVI, about 4 nF
* Thin oxide triples the capacitance of the area, and VDRVI never comes near its rating.
XCO VSS VDRVI VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=260000 nf=2600
+ ad=37700 as=37729 pd=260754 ps=260955

.ends navec_rail_core

.subckt navec_rail_divider VDRVI FB VSS
XRD1 VDRVI FB VSS sky130_fd_pr__res_high_po_1p41 L=29
XRD2 FB VSS VSS sky130_fd_pr__res_high_po_1p41 L=64
* filter FB over about 3 ns, so that the shunt sees the rail's level rather than each cycle's ripple
XCD FB VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends navec_rail_divider

.subckt navec_rail VDRV VDRVI ENI VSS
Xcore VDRV VDRVI FB ENI VSS navec_rail_core
Xdivider VDRVI FB VSS navec_rail_divider
.ends navec_rail
