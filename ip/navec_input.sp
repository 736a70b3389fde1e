* navec input stage

* termination and DC block
.subckt navec_input_match RFIN GIN VSS

* shunt termination, three 176 ohm strips in parallel, about 59 ohm
XRT1 RFIN TGND VSS sky130_fd_pr__res_high_po_5p73 L=2.0
XRT2 RFIN TGND VSS sky130_fd_pr__res_high_po_5p73 L=2.0
XRT3 RFIN TGND VSS sky130_fd_pr__res_high_po_5p73 L=2.0

* AC ground of the termination, about 5 pF (16 ohm at f0), so that no DC flows
XCT1 TGND VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCT2 TGND VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCT3 TGND VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCT4 TGND VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* DC block into the gate, about 0.4 pF, small so that the gate bias settles within 2 ns
XCB RFIN GIN sky130_fd_pr__cap_mim_m3_1 W=14 L=14

.ends navec_input_match

* feedback inverter with power-down
.subckt navec_input_amp GIN OUT ENI ENB VDRVI VSS

* slow header turn-on, about 7 ns: gin must reach its bias before the inverter's source reaches VDRVI,
* or the RF already on the gate overstresses the p-channel device at enable
XRG ENB HG VSS sky130_fd_pr__res_high_po_0p35 L=100

* slow footer turn-off, about 3 ns: the driver must hold M1 off before this stage stops, because a
* stage that stops first can stretch the last on-phase and ring the drain over M2's rating
XRFG ENI FG VSS sky130_fd_pr__res_high_po_0p35 L=100

* header and footer, twice the inverter so that they cost little drive
XH HD HG VDRVI VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=4
+ ad=5.22 as=7.83 pd=37.16 ps=55.74
XF FT FG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* inverter, strong enough to swing OUT rail to rail into the driver's shaping network
XP OUT GIN HD VDRVI sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16
XN OUT GIN FT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* hold OUT low while disabled; GIN follows through the feedback resistor
* 4 um keeps OUT within about 0.1 V of VSS against the RF that the feedback resistor passes from GIN
XPD OUT HG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* wire estimate
CWOUT OUT VSS 20f

.ends navec_input_amp

* feedback resistor, about 3 kohm
.subckt navec_input_feedback OUT GIN VSS
XRF OUT GIN VSS sky130_fd_pr__res_high_po_0p35 L=2
.ends navec_input_feedback

.subckt navec_input RFIN OUT ENI ENB VDRVI VSS
Xmatch RFIN gin VSS navec_input_match
Xamp gin OUT ENI ENB VDRVI VSS navec_input_amp
Xfeedback OUT gin VSS navec_input_feedback
.ends navec_input
