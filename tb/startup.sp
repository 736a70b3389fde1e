navec start-up from enable with RF running

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* RF from the start, enable high from 10 ns to 890 ns with 100 ps edges
Vrf rfsrc 0 sin(0 1.589 1.95e9)
Ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd} 890n {vdd} 890.1n 0)
Vdrv vdrvsrc 0 {vdd}
Vpa vddpa 0 {vddpa}

Xpa rfin rfout en vdrv vss navec
Xboard rfin rfout en vdrv vss rfsrc ensrc vdrvsrc vddpa out board

.control
set num_threads=1
echo "startup: transient to 900 ns"
save v(xpa.vcas) v(xpa.xdriver.vb) v(xpa.xinput.gin) v(xpa.vdrvi) v(en) v(xpa.drv_ok) v(vss)
tran 5p 900n 0 5p

* refer every node to the chip's VSS, which bounces on the ground bondwire at f0
let vcas = v(xpa.vcas) - v(vss)
let vb = v(xpa.xdriver.vb) - v(vss)
let gin = v(xpa.xinput.gin) - v(vss)
let vdrvi = v(xpa.vdrvi) - v(vss)
let en = v(en) - v(vss)
let drv_ok = v(xpa.drv_ok) - v(vss)
wrdata startup.txt vcas vb gin vdrvi en drv_ok
echo "startup: waveforms written"
.endc
.end
