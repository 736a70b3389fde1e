* navec driver bench

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* timing, in whole RF periods; tb/driver_post.py uses the same times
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

.csparam tstop = {tstop}

.control
save v(vss) v(xpa.xdriver.s1) v(xpa.drv_ok) v(xpa.xdriver.vm) v(xpa.xdriver.vb) v(xpa.vdrvi)
echo "driver: transient to the RF restart and its qualification"
tran 2p $&tstop 0 2p

* refer every node to the chip's VSS, which bounces on the ground bondwire
let rail = v(xpa.vdrvi) - v(vss)
let drv_ok = v(xpa.drv_ok) - v(vss)
let s1 = v(xpa.xdriver.s1) - v(vss)
let vm = v(xpa.xdriver.vm) - v(vss)
let vb = v(xpa.xdriver.vb) - v(vss)
set wr_singlescale
wrdata driver.txt rail drv_ok s1 vm vb
let tend = time[length(time) - 1]
echo "@end $&tend"
.endc

.end
