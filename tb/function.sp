* navec switched on with RF running

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* RF from the start, enable rises at 20 ns in 200 ps, a CMOS output's edge
* At 100 ps the run at tt stopped at the top of EN's edge on too small a time step, with the shunt
* below too, once the driver's rest bias moved to a fifth below its trip.
Vrf rfsrc 0 sin(0 1.589 1.95e9)
Ven ensrc 0 pwl(0 0 20n 0 20.2n {vdd})
Vdrv vdrvsrc 0 {vdd}
Vpa vddpa 0 {vddpa}

* Shunt every node by 1 Tohm. Without it the run at tt stops at EN's edge on a singular matrix at
* the internal collector node of navec_rail's pnp pair.
.option rshunt=1e12

Xpa rfin rfout en vdrv vss navec
Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board

.control
set num_threads=1
save v(out) v(xpa.vcas) v(xpa.drv_ok) v(xpa.vdrvi) v(vss)
tran 2p 420n 0 2p

* DRV_OK and its rail against the chip's VSS
let drv_ok = v(xpa.drv_ok) - v(vss)
let vdrvi = v(xpa.vdrvi) - v(vss)
wrdata function.txt v(out) v(xpa.vcas) drv_ok vdrvi
.endc
.end
