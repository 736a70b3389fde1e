* navec full power

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* 8 dBm available at 1.95 GHz, enable high from the start
Vrf rfsrc 0 sin(0 1.589 1.95e9)
Ven ensrc 0 {vdd}
Vdrv vdrvsrc 0 {vdd}
Vpa vddpa 0 {vddpa}

Xpa rfin rfout en vdrv vss navec
Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board

.control
set num_threads=1
save v(out) i(vpa) i(vdrv) v(xpa.vcas) v(rfout) v(vss) v(xpa.xcore.g1) v(xpa.vdrvi) v(xpa.xdriver.vtrim)
* VCAS settles to 0.2% of its final value only after 500 ns at ss_hot, so judge the figures over 520 to
* 560 ns; save from 259 ns, so that every period of the last 300 ns is read for the carrier's dips
tran 2p 560n 259n 2p

* M1's gate and its rail against the chip's VSS, M1's source
let g1 = v(xpa.xcore.g1) - v(vss)
let vdrvi = v(xpa.vdrvi) - v(vss)
let vtrim = v(xpa.xdriver.vtrim) - v(vss)
wrdata pa.txt v(out) i(vpa) i(vdrv) v(xpa.vcas) v(rfout) v(vss) g1 vdrvi vtrim
.endc
.end
