* navec driver

* first inverter, shared by the signal path and its replica
.subckt navec_driver_stage IN OUT VDRVI VSS

* 6 um n: fast enough at ss_cold with 0.5 V of overdrive; trip mismatch well below the 135 mV rest offset
XP OUT IN VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=13.2 nf=2
+ ad=1.914 as=3.828 pd=13.78 ps=27.56
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

.ends navec_driver_stage

* rest-off divider, k = 4/5 of the replica's trip voltage
* The offset below the trip sets how long g1 stays above it in each cycle. At ss, -40 C and VDRV 1.62 V
* with low res and cap, a quarter of the trip (k = 3/4) left the first inverter's pulse shorter than the
* trim's target, and the drive dropped out in bursts; a fifth holds the carrier there down to 7 dBm
* available, and still leaves about 135 mV of rest offset at ss_cold.
.subckt navec_driver_divider VM VB VSS

* five matched 40 kohm units, one above VB and four below; 4 uA barely loads the replica
XR1 VM VB VSS sky130_fd_pr__res_high_po_0p35 L=39
XR2 VB D1 VSS sky130_fd_pr__res_high_po_0p35 L=39
XR3 D1 D2 VSS sky130_fd_pr__res_high_po_0p35 L=39
XR4 D2 D3 VSS sky130_fd_pr__res_high_po_0p35 L=39
XR5 D3 VSS VSS sky130_fd_pr__res_high_po_0p35 L=39

.ends navec_driver_divider

* replica of the first inverter and the divider; the replica's gate and drain meet at the caller
.subckt navec_driver_restbias GATE DRAIN VB ENI ENB VDRVI VSS

* header and footer, wide so that their drop shifts the trip by a few mV only
XRH rhd ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=26 nf=4
+ ad=3.77 as=5.655 pd=27.16 ps=40.74
XRF rft ENI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* ENB's edge through the wide header lifts rhd once the header is off
XCRH rhd VDRVI sky130_fd_pr__cap_mim_m3_1 W=7 L=7
Xreplica GATE DRAIN rhd rft navec_driver_stage
Xdivider DRAIN VB VSS navec_driver_divider

* filter VB against the RF that returns through the bias resistor
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

.ends navec_driver_restbias

.subckt navec_driver IN DIN DRV_OK ENI ENB VDRVI VSS llim=20 wtrim=8 wct=60 wcr=3.7 lmix=140

* edge rounding, about 25 ps, so that the rest offset moves the crossings by a useful time
XRS IN p VSS sky130_fd_pr__res_high_po_1p41 L=1.5
XCS p VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* coupling capacitor, about 0.2 pF against 40 fF on g1
XCC p g1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* rest-off bias: replica trip vm, divided to vb, fed to g1 through 50 kohm
Xrestbias vm vm vb ENI ENB VDRVI VSS navec_driver_restbias
XRB vb g1 VSS sky130_fd_pr__res_high_po_0p35 L=50

* first inverter, no power-down: g1 falls to 0 with vb while disabled, so it draws nothing
Xfirst g1 s1 VDRVI VSS navec_driver_stage

* taper, about 3 a stage to the core's last stage, p/n near 3 (6 in a and c): at ss_cold the slow rising
* edges would otherwise eat the short M1-on pulses
XP1 a s1 VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16
* 3 um, not 4: a's fall ends M1's pulse, and at 4 um the chain's own pulse at ss_cold was shorter than
* the trim's target, so the on-time cut never fired there and vtrim sat at its floor
XN1 a s1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* s1's rising edge lifts a through XP1's wide overlap before the narrow XN1 takes over
XCA a VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* gate: b = s1 or not DRV_OK, so that M1 stays off without qualified drive
XP2A b a VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4
+ ad=4.35 as=6.525 pd=31.16 ps=46.74
XP2B b okg VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4
+ ad=4.35 as=6.525 pd=31.16 ps=46.74
XN2A b a n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XN2B n2 okg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* Hold n2 at VSS while DRV_OK is low. Left floating, it takes the charge of XN2B turning off and
* sits 0.2 V below VSS, which puts b to n2 over the thin-oxide rating; 1 um costs b a few tens of mV.
XN2K n2 okb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold n2 the same way while the on-time cut is active. okg then falls in every cycle and would leave
* n2 floating under b; lim rises ahead of okg's fall, so n2 is held before XN2B turns off.
XN2L n2 lim VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* okg and a fall together at the end of each pulse and pull n2 below VSS through XN2B and XN2A.
* Keep this small: when the input stops with a high, b rises through XP2B alone and drags n2 up with
* it, and 0.2 pF here stretched that M1 pulse from 289 to 364 ps at ss_cold.
XCN2 n2 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

XP3 c b VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=126 nf=18
+ ad=18.27 as=20.3 pd=131.2 ps=145.8
* 20 um, not 28, for the same reason as XN1; narrowing n rather than widening p also unloads b
XN3 c b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

XP4 DIN c VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=28
+ ad=29 as=31.07 pd=208.1 ps=223
XN4 DIN c VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=12
+ ad=13.05 as=15.22 pd=93.48 ps=109.1

* detect s1 low within the last 1.5 ns (xl low)
XNL xl a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL VDRVI xl VSS sky130_fd_pr__res_high_po_0p35 L=49
XCL xl VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* detect s1 high within the last 1.5 ns (xh high)
* Cut the resistor's current with a header rather than a footer: behind an open footer, xh floats
* while the input stage still runs after EN falls, and each edge of a pumps it above VDRVI.
XHH xhh ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um: a's rising edge kicks less charge into xh, which sits at VDRVI with little capacitance
XPH xh a xhh VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* ENB's rising edge and the run-on of a lift the cut-off xhh; tie it to VDRVI
XCHH xhh VDRVI sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XRH xh VSS VSS sky130_fd_pr__res_high_po_0p35 L=99

XPHB xhb xh VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78
XNHB xhb xh VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* toggling: s1 was both low and high lately
XPT1 t1 xl VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XPT2 toggle xhb t1 VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XNT1 toggle xl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT2 toggle xhb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

XPTB idle toggle VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XNTB idle toggle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* qualify: charge y through 77 kohm into 0.5 pF while toggling (about 30 ns to trip), reset at once when idle
XPY yc idle VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRY yc y VSS sky130_fd_pr__res_high_po_0p35 L=76
* idle's rising edge lifts yc once XPY is off, with only the resistor to drain it
XCYC yc VDRVI sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XNY y idle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCY y VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

XPYB yb y VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78
XNYB yb y VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* DRV_OK = toggling, qualified and enabled
* Stack the pull-up in the order its inputs turn off, ENB first at the rail and yb last at the
* output: each internal node then drains to DRV_OK, which is already low, before a gate edge can
* pump it above VDRVI.
XPK3 k1 ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XPK1 k2 idle k1 VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XPK2 DRV_OK yb k2 VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* Tie k1 and k2 to VDRVI with about 0.2 pF each. The detector glitches once at an enable without RF
* and turns XPK1 on and off with yb still high; alone, k2 was left 0.28 V above VDRVI.
XCK1 k1 VDRVI sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCK2 k2 VDRVI sky130_fd_pr__cap_mim_m3_1 W=10 L=10

XNK1 DRV_OK idle VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK2 DRV_OK yb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK3 DRV_OK ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRV_OK runs to navec_bias, so the gate sees a buffered copy
XPO okb DRV_OK VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
+ ad=0.638 as=0.638 pd=4.98 ps=4.98
XNO okb DRV_OK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* okg = DRV_OK and not lim
XPG og okb VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=4
+ ad=2.61 as=3.915 pd=19.16 ps=28.74
XPGL okg lim og VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=4
+ ad=2.61 as=3.915 pd=19.16 ps=28.74
XNG okg okb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNGL okg lim VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tie og to VDRVI with about 0.2 pF. When DRV_OK falls with lim high, og is cut off at VDRVI and the
* edge of okb would lift it about 0.3 V; the bleed sets its level while both devices stay off.
XCOG og VDRVI sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XROG og VDRVI VSS sky130_fd_pr__res_high_po_0p35 L=99

* on-time limit: lim rises once a has been high for the trimmed on-time, and okg then ends the pulse
* A stopped input can leave g1 above its trip for several hundred ps, and a pulse that long builds the
* feed current and rings the drain over M2's rating. The same cut sets the duty, so a and c are sized
* to give a pulse longer than the target at every corner and the trim loop below shortens it.
* 4 um each: a's edges reach the small node d1 through their gate-drain capacitance, and at 8 um they
* kicked it 0.11 V above VDRVI and lim 0.09 V above with it
XPD1 d1 a VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1 d1 a dr VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* a's rising edge still kicks d1 above VDRVI through XPD1 and XND1
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* fixed discharge, the longest on-time while the trim is at rest
XRD1 dr VSS VSS sky130_fd_pr__res_high_po_0p35 L={llim}

* trimmed discharge in parallel
XNDT dr vtrim VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wtrim} nf=1
+ ad={0.29*wtrim} as={0.29*wtrim} pd={2*wtrim+0.58} ps={2*wtrim+0.58}

XPD4 lim d1 VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XND4 lim d1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* duty trim: a copy of M1's gate, averaged over 5 ns, against 9/16 of VDRVI, integrated on vtrim
* Sense g1r, the output of a 1/40 replica of the core's last stage (XPL 760 um, XNL 260 um) driven by DIN
* and loaded by 1/40 of M1's gate and of G1's drawn wiring. The last stage moves the duty by corner, so it
* must sit inside the loop, and the core keeps its five pins.
XPLR g1r DIN VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=19 nf=2
+ ad=2.755 as=5.51 pd=19.58 ps=39.16
XNLR g1r DIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.5 nf=1
+ ad=1.885 as=1.885 pd=13.58 ps=13.58
* 54 um of gate, M1's 2160 um over 40, with its channel ends at VSS
XM1R VSS g1r VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=54 nf=10
+ ad=7.83 as=9.396 pd=59.58 ps=71.5
* G1's drawn wiring, about 1.1 pF, over 40
XCG1R g1r VSS sky130_fd_pr__cap_mim_m3_1 W={wcr} L={wcr}

* The loop compares g1r's average, mixed with VDRVI (R_a 48 um into R_b lmix = 140 um), with 9/16 of
* VDRVI, so that the pair's inputs sit near 0.9 V at ss_cold, where the transconductor has its headroom.
* It balances when g1r's average is near (9 - 7 R_a / R_b) / 16 of VDRVI, 0.4125 at DC with lmix = 140.
* At 160 the narrower XN1 and XN3 left the regulated duty at 0.454 at ss_cold. The mix current flows
* through no switch, only through the replica's output stage and the header XPMX. Halving both resistors moved the balance by
* corner (ss_hot 0.023 lower, ff_cold 0.002), so keep them long.
XRF1 g1r mx VSS sky130_fd_pr__res_high_po_0p35 L=48
XRMX rmx mx VSS sky130_fd_pr__res_high_po_0p35 L={lmix}
* while DRV_OK is low the header cuts the mix's current, about 8 uA with g1r low
XPMX rmx okb VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* While DRV_OK is low, DIN is held high: open the filter and park avg at ref, so that the loop resumes
* balanced instead of first pulling vtrim down for the filter's settling time. The pass gate carries
* no DC current, so its resistance does not move the balance.
XTFN mx DRV_OK avg VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Low-threshold p-channel, 4/0.35 um. With avg near 0.9 V the standard 2 um device and XTFN are both
* nearly off at ss_cold (0.7 Mohm in all), which put a pole near 1 MHz into the loop and made it ring
* there once the cut fired; this one gives about 6 kohm.
XTFP mx okb avg VDRVI sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAP avg okb ref VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 6 ns with R_a and R_b in parallel (39 kohm) and the pair's 16/1 um gate
XCF1 avg VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* reference 9/16, sixteen matched 10 kohm units, cut by a footer while disabled
* 0.69/21 um units: the divider sets most of the loop's own offset, and this area holds the duty's
* shift over mismatch within 0.008 at ss_cold (trimpair bench)
XRR1 VDRVI r1 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR4 r3 r4 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR5 r4 r5 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR6 r5 r6 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR7 r6 ref VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR8 ref r8 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR9 r8 r9 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR10 r9 r10 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR11 r10 r11 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR12 r11 r12 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR13 r12 r13 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR14 r13 r14 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR15 r14 r15 VSS sky130_fd_pr__res_high_po_0p69 L=21
XRR16 r15 rf VSS sky130_fd_pr__res_high_po_0p69 L=21
XNRF rf ENI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCRF ref VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* ENI's rising edge lifts the footer node, which sits at VDRVI behind the chain while disabled
XCRT rf VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* bias: about 100 uA into the reference gate nb, off while disabled
XPRB rbh ENB VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRB rbh nb VSS sky130_fd_pr__res_high_po_0p35 L=10
XNRB nb nb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* transconductor, vtrim rises while the mixed average of g1r is above the reference, which shortens the on-time
* Low-threshold devices: the inputs sit near 0.9 V at ss_cold, and a standard p-channel load would
* need 1.2 V of the 1.62 V there.
* 16/1 um: the pair and its loads set nearly all of the loop's own offset, which the loop cannot
* integrate away, and at 4/0.5 um they moved the duty by twice as much over mismatch.
XNAT tail nb tn VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE tn DRV_OK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAR om avg tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XNAV vtrim ref tail VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XPAM om om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XPAO vtrim om VDRVI VDRVI sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* integrator, preset to nb while DRV_OK is low and the transconductor is off
* The preset puts the trim near its working point at each start, so that it settles within a few tens
* of ns of DRV_OK instead of slewing up from VSS. With EN low the bias is off and vtrim rests at VSS.
* 7.2 pF (wct = 60): the loop gain is highest at ff_cold, and at 4 pF it crossed there near the 5 ns
* filter's pole with less than 45 deg
XCT vtrim VSS sky130_fd_pr__cap_mim_m3_1 W={wct} L={wct}
XNTR vtrim okb nb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWG1 g1 VSS 5f
CWS1 s1 VSS 5f
CWB b VSS 10f
CWC c VSS 20f
CWDIN DIN VSS 30f
CWOK DRV_OK VSS 30f

.ends navec_driver
