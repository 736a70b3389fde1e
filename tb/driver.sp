* navec driver bench

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* timing, in whole RF periods
.param period = {1/f0}
.param ten = 2n
.param toff = {420*period}
.param ton = {455*period}
* run 70 ns past the restart, so that a qualification up to 60 ns is still measured
.param tstop = {ton + 70n}

Xpa RFIN RFOUT EN VDRV VSS navec
Xboard RFIN RFOUT EN VDRV VSS RFSRC ENSRC VDRVSRC VDDPA OUT board

* supplies
Vdrv VDRVSRC 0 {vdd}
Vpa VDDPA 0 {vddpa}

* enable, 100 ps edge
Ven ENSRC 0 PWL(0 0 {ten - 50p} 0 {ten + 50p} {vdd})

* RF, 1.589 V peak open circuit, gated off at toff and on again at ton (whole periods)
Vgate rfgate 0 PWL(0 1 {toff} 1 {toff + 1p} 0 {ton} 0 {ton + 1p} 1)
Brf RFSRC 0 V = 1.589 * sin(w0 * time) * v(rfgate)

.csparam vdd = {vdd}
.csparam ten = {ten}
.csparam toff = {toff}
.csparam ton = {ton}
.csparam tstop = {tstop}
.csparam period = {period}

.control
save v(xpa.xdriver.vtrim) v(vss) v(xpa.xcore.g1) v(xpa.xdriver.s1) v(xpa.drv_ok) v(xpa.xdriver.g1) v(xpa.xdriver.vm) v(xpa.xdriver.vb) v(vdrv) v(en)
echo "driver: transient to the RF restart and its qualification"
tran 2p $&tstop 0 2p

let vth = $&vdd / 2
let lo = 0.1 * $&vdd
let hi = 0.9 * $&vdd

* duty over eight periods from 180 ns, once the duty trim has settled, M1 on while G1 is high
echo "driver: duty and edges at the switch gate"
meas tran tr0 when v(xpa.xcore.g1)=vth rise=1 td=180n
let tdd = tr0 - period / 4
let ontime = 0
let k = 1
dowhile k <= 8
  meas tran trk when v(xpa.xcore.g1)=vth rise=$&k td=$&tdd
  meas tran tfk when v(xpa.xcore.g1)=vth fall=$&k td=$&tdd
  let ontime = ontime + tfk - trk
  let k = k + 1
end
meas tran tr9 when v(xpa.xcore.g1)=vth rise=9 td=$&tdd
let duty = ontime / (tr9 - tr0)

* 10 to 90% edges at the switch gate
meas tran edge_rise trig v(xpa.xcore.g1) val=$&lo rise=2 td=$&tdd targ v(xpa.xcore.g1) val=$&hi rise=2 td=$&tdd
meas tran edge_fall trig v(xpa.xcore.g1) val=$&hi fall=2 td=$&tdd targ v(xpa.xcore.g1) val=$&lo fall=2 td=$&tdd
let edge_rise_ps = edge_rise * 1e12
let edge_fall_ps = edge_fall * 1e12

* drive detector against EN, RF stop and RF restart
echo "driver: drive detector"
meas tran tokup when v(xpa.drv_ok)=vth rise=1
meas tran tokdown when v(xpa.drv_ok)=vth fall=1 td=$&toff
meas tran tokup2 when v(xpa.drv_ok)=vth rise=1 td=$&ton
let drvok_rise_ns = (tokup - $&ten) * 1e9
let drvok_fall_ns = (tokdown - $&toff) * 1e9
let drvok_rise_rf_ns = (tokup2 - $&ton) * 1e9

* resting first-inverter output with no drive, just before the RF restart
let trest = $&ton - 1n
meas tran vs1rest find v(xpa.xdriver.s1) at=$&trest
meas tran vmrest find v(xpa.xdriver.vm) at=$&trest
meas tran vbrest find v(xpa.xdriver.vb) at=$&trest
let rest_high_frac = vs1rest / $&vdd

* trim voltage over the same periods, against the chip's own ground
let trim_rel = v(xpa.xdriver.vtrim) - v(vss)
meas tran trim_v avg trim_rel from=$&tr0 to=$&tr9

echo "duty = $&duty"
echo "trim_v = $&trim_v"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "drvok_rise_ns = $&drvok_rise_ns"
echo "drvok_fall_ns = $&drvok_fall_ns"
echo "drvok_rise_rf_ns = $&drvok_rise_rf_ns"
echo "rest_high_frac = $&rest_high_frac"
echo "vm_rest_v = $&vmrest"
echo "vb_rest_v = $&vbrest"
.endc

.end
