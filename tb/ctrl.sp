* navec supply control

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* VDDPA steps 0.6 to 1.8 V in 0.2 V, 40 ns a step after the 300 ns start-up, 2 ns ramps
Vrf rfsrc 0 sin(0 1.589 1.95e9)
Ven ensrc 0 {vdd}
Vdrv vdrvsrc 0 {vdd}
Vpa vddpa 0 pwl(0 0.6 300n 0.6 302n 0.8 340n 0.8 342n 1.0 380n 1.0 382n 1.2
+ 420n 1.2 422n 1.4 460n 1.4 462n 1.6 500n 1.6 502n 1.8)

Xpa rfin rfout en vdrv vss navec
Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board

.control
set num_threads=1
save v(out) v(vddpa) i(vpa) i(vdrv)
tran 2p 540n 250n 2p
wrdata ctrl.txt v(out) v(vddpa) i(vpa) i(vdrv)
.endc
.end
