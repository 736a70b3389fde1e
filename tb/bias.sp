navec_bias, navec_enable and navec_decap block bench

.param frf = 1.95e9
* zero-mean sine that moves 17.5 pC each half period, M2's charge into VCAS in the whole circuit at tt
.param iinj = {17.5e-12*3.14159265*frf}

* supply through the package bondwire
Vdrv vsrc 0 {vdd}
Rbond vsrc vb1 0.1
Lbond vb1 VDRV 1n

* enable pin through the board's 100 ohm, 100 ps edges
Ven ensrc 0 dc 0 pulse(0 {vdd} 10n 100p 100p 990n 2000n)
Ren ensrc EN 100

* drive detector stand-in: DRV_OK late by 30 ns, lost for 20 ns at 700 ns
Vok oksrc 0 pwl(0 0 40n 0 40.1n {vdd} 700n {vdd} 700.1n 0 720n 0 720.1n {vdd})
Rok oksrc DRV_OK 1k

* blocks under test
Xenable EN ENI ENB ENIV ENBV VDRV VDRV 0 navec_enable
Xdecap VDRV VDRV 0 navec_decap
Xbias VCAS DRV_OK ENI ENB VDRV 0 navec_bias

* M2's gate, the VCAS load
XM2 0 VCAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5280 nf=528
+ ad=765.6 as=768.5 pd=5433.1 ps=5453.7

* other enable gates, about 1 pF on each of ENI and ENB
XLNI 0 ENI 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=340 nf=4
+ ad=42.63 as=60.9 pd=344.6 ps=516.9
XLPI VDRV ENI VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=340 nf=4
+ ad=42.63 as=60.9 pd=344.6 ps=516.9
XLNB 0 ENB 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=340 nf=4
+ ad=42.63 as=60.9 pd=344.6 ps=516.9
XLPB VDRV ENB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=340 nf=4
+ ad=42.63 as=60.9 pd=344.6 ps=516.9

* RF stand-in from 650 ns, after the ramp has settled
Iinj 0 VCAS sin(0 {iinj} {frf} 650n)

.control
echo "bias bench: transient to 1030 ns"
tran 5p 1030n 0 5p
let vdd = v(vsrc)[0]

* enable edges
meas tran teni_rise trig v(ENI) val=0.1*vdd rise=1 targ v(ENI) val=0.9*vdd rise=1
meas tran tenb_fall trig v(ENB) val=0.9*vdd fall=1 targ v(ENB) val=0.1*vdd fall=1
meas tran teni_fall trig v(ENI) val=0.9*vdd fall=1 targ v(ENI) val=0.1*vdd fall=1
meas tran tenb_rise trig v(ENB) val=0.1*vdd rise=1 targ v(ENB) val=0.9*vdd rise=1
let eni_rise_ps = teni_rise*1e12
let enb_fall_ps = tenb_fall*1e12
let eni_fall_ps = teni_fall*1e12
let enb_rise_ps = tenb_rise*1e12

* supply current, off and on without RF
meas tran idrv_off avg i(Vdrv) from=2n to=9n
meas tran idrv_on avg i(Vdrv) from=600n to=640n
let ivdrv_off_na = -idrv_off*1e9
let ivdrv_on_ua = -idrv_on*1e6

* hold while DRV_OK is low, then the ramp
meas tran vcas_hold max v(VCAS) from=12n to=40n
let vcas_hold_mv = vcas_hold*1e3
meas tran vcas_final avg v(VCAS) from=630n to=640n
let vcas_ratio = vcas_final/vdd
meas tran t10 when v(VCAS)=0.1*vcas_final rise=1
meas tran t90 when v(VCAS)=0.9*vcas_final rise=1
let vcas_ramp_ns = (t90 - t10)*1e9
meas tran tlow when v(VCAS)=0.98*vcas_final rise=1
let vcas_settle_ns = (tlow - 40.05e-9)*1e9

* ripple with the RF stand-in
meas tran ripple pp v(VCAS) from=680n to=700n
let vcas_ripple_v = ripple

* discharge on DRV_OK falling, then on EN falling
meas tran tok when v(DRV_OK)=0.5*vdd fall=1
meas tran tdis when v(VCAS)=1 fall=1
let vcas_discharge_ns = (tdis - tok)*1e9
meas tran teni when v(ENI)=0.5*vdd fall=1
meas tran ten when v(EN)=0.5*vdd fall=1
meas tran tdis_en when v(VCAS)=1 fall=1 td=1000n
let vcas_discharge_eni_ns = (tdis_en - teni)*1e9
let vcas_discharge_pin_ns = (tdis_en - ten)*1e9

echo "eni_rise_ps = $&eni_rise_ps"
echo "eni_fall_ps = $&eni_fall_ps"
echo "enb_rise_ps = $&enb_rise_ps"
echo "enb_fall_ps = $&enb_fall_ps"
echo "ivdrv_off_na = $&ivdrv_off_na"
echo "ivdrv_on_ua = $&ivdrv_on_ua"
echo "vcas_hold_mv = $&vcas_hold_mv"
echo "vcas_ratio = $&vcas_ratio"
echo "vcas_ramp_ns = $&vcas_ramp_ns"
echo "vcas_settle_ns = $&vcas_settle_ns"
echo "vcas_ripple_v = $&vcas_ripple_v"
echo "vcas_discharge_ns = $&vcas_discharge_ns"
echo "vcas_discharge_eni_ns = $&vcas_discharge_eni_ns"
echo "vcas_discharge_pin_ns = $&vcas_discharge_pin_ns"

echo "bias bench: EN sweep"
dc Ven 0 2 1m
let vdd = v(vsrc)[0]
meas dc entrip when v(ENI)=0.5*vdd rise=1
let ipin = -i(Ven)
meas dc ien find ipin at=$&vdd
let ien_pulldown_ua = ien*1e6
let en_trip_v = entrip
echo "en_trip_v = $&en_trip_v"
echo "ien_pulldown_ua = $&ien_pulldown_ua"
.endc

.end
