* navec idle currents

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* no RF; enable low until 300 ns, then high
Vrf rfsrc 0 0
Ven ensrc 0 pwl(0 0 300n 0 300.1n {vdd})
Vdrv vdrvsrc 0 {vdd}
Vpa vddpa 0 {vddpa}

Xpa rfin rfout en vdrv vss navec
Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board

.control
set num_threads=1
save i(vpa) v(xpa.xcore.g1) v(xpa.xdriver.s1) v(xpa.vdrvi) v(vss)
tran 50p 700n 0 200p

* currents from the transient, because a failed operating point silently turns into one
meas tran ipa_off avg i(vpa) from=200n to=300n
meas tran ipa_nodrive avg i(vpa) from=600n to=700n

* M1's gate and the first inverter against the chip's VSS, the level over VDRVI
let gate = v(xpa.xcore.g1) - v(vss)
let first = v(xpa.xdriver.s1) - v(vss)
let vdrvi = v(xpa.vdrvi) - v(vss)
meas tran gate_rest max gate from=600n to=700n
meas tran first_rest min first from=600n to=700n
meas tran rail avg vdrvi from=600n to=700n
let ipa_off_ua = -1e6*ipa_off
let ipa_nodrive_ua = -1e6*ipa_nodrive
let m1_gate_rest_v = gate_rest
let rest_high_frac = first_rest/rail
echo "ipa_off_ua = $&ipa_off_ua"
echo "ipa_nodrive_ua = $&ipa_nodrive_ua"
echo "m1_gate_rest_v = $&m1_gate_rest_v"
echo "rest_high_frac = $&rest_high_frac"
.endc
.end
