* navec input stage bench

.include $ROOT/ip/navec.sp
.include $ROOT/tb/board.sp

* timing: EN at 2 ns, figures over 20 periods once the driver switches
* The local rail starts first, and DRV_OK qualifies up to about 155 ns after EN at ff_hot.
.param period = {1/f0}
.param ten = 2n
.param tstart = {350*period}
.param tstop = {370*period}

Xpa RFIN RFOUT EN VDRV VSS navec
Xboard RFIN RFOUT EN VDRV VSS RFSRC ENSRC VDRVSRC VDDPA OUT board

* supplies
Vdrv VDRVSRC 0 {vdd}
Vpa VDDPA 0 {vddpa}

* enable, 100 ps edge
Ven ENSRC 0 PWL(0 0 {ten - 50p} 0 {ten + 50p} {vdd})

* RF, 1.589 V peak open circuit (8 dBm available)
Brf RFSRC 0 V = 1.589 * sin(w0 * time)

.csparam f0 = {f0}
.csparam tstart = {tstart}
.csparam tstop = {tstop}

.control
save v(rfin) v(rfsrc) v(xboard.rfb) v(xpa.xinput.gin) v(xpa.vdrvi) v(vss) v(xpa.drv_ok)
+ v(xpa.xinput.xamp.hd) v(xpa.xinput.xamp.ft) v(xpa.rfdrv)
+ @m.xpa.xinput.xamp.xh.msky130_fd_pr__pfet_01v8[id]
echo "input: transient, 8 dBm available"
tran 2p $&tstop 0 2p

* check that the driver switches in the window, so that the input stage sees its real load
let drv_ok = v(xpa.drv_ok) - v(vss)
let vdrvi = v(xpa.vdrvi) - v(vss)
meas tran okmin min drv_ok from=$&tstart to=$&tstop
meas tran railmin min vdrvi from=$&tstart to=$&tstop
if okmin < railmin / 2
  echo "input: DRV_OK is low in the window, the driver is not switching"
  quit 1
end

* inverter gate-source and gate-drain voltages over the whole run, the enable with RF running included
echo "input: inverter gate stress from EN low"
let vgs_p = v(xpa.xinput.xamp.hd) - v(xpa.xinput.gin)
let vgs_n = v(xpa.xinput.gin) - v(xpa.xinput.xamp.ft)
let vgd = abs(v(xpa.xinput.gin) - v(xpa.rfdrv))
meas tran vgs_p_max max vgs_p
meas tran vgs_n_max max vgs_n
meas tran vgd_max max vgd
let vgs_enable_max_v = vgs_p_max
if vgs_n_max > vgs_enable_max_v
  let vgs_enable_max_v = vgs_n_max
end
if vgd_max > vgs_enable_max_v
  let vgs_enable_max_v = vgd_max
end
echo "vgs_enable_max_v = $&vgs_enable_max_v"

* fundamental phasors of the pad voltage and the current into the pad, whole periods
echo "input: reflection from the fundamental at the pad"
linearize v(rfin) v(rfsrc) v(xboard.rfb) v(xpa.xinput.gin) v(xpa.vdrvi) v(vss) @m.xpa.xinput.xamp.xh.msky130_fd_pr__pfet_01v8[id]
let w = 2 * pi * f0
let cosine = cos(w * time)
let sine = sin(w * time)
let ipad = (v(rfsrc) - v(xboard.rfb)) / 50
let window = (time ge tstart) and (time le tstop)
let count = mean(window)
let av = 2 * mean(v(rfin) * cosine * window) / count
let bv = 2 * mean(v(rfin) * sine * window) / count
let ai = 2 * mean(ipad * cosine * window) / count
let bi = 2 * mean(ipad * sine * window) / count
let reflected = (av - 50 * ai)^2 + (bv - 50 * bi)^2
let incident = (av + 50 * ai)^2 + (bv + 50 * bi)^2
let s11_db = 10 * log10(reflected / incident)
let zin_re = (av * ai + bv * bi) / (ai^2 + bi^2)
let zin_im = (av * bi - bv * ai) / (ai^2 + bi^2)

* the same from the source side of the bondwire
let asource = 2 * mean(v(xboard.rfb) * cosine * window) / count
let bsource = 2 * mean(v(xboard.rfb) * sine * window) / count
let reflected = (asource - 50 * ai)^2 + (bsource - 50 * bi)^2
let incident = (asource + 50 * ai)^2 + (bsource + 50 * bi)^2
let s11_source_db = 10 * log10(reflected / incident)

* gate swing of the feedback inverter and its supply current
echo "input: gate swing and supply current"
let gin = v(xpa.xinput.gin) - v(vss)
let vgs_top = v(xpa.vdrvi) - v(xpa.xinput.gin)
meas tran vgate_max_v max gin from=$&tstart to=$&tstop
meas tran vgate_min_v min gin from=$&tstart to=$&tstop
meas tran vgs_top_max max vgs_top from=$&tstart to=$&tstop
meas tran idd avg @m.xpa.xinput.xamp.xh.msky130_fd_pr__pfet_01v8[id] from=$&tstart to=$&tstop
let vgs_max_v = vgate_max_v
if vgs_top_max > vgs_max_v
  let vgs_max_v = vgs_top_max
end
let idd_ma = abs(idd) * 1e3

echo "s11_db = $&s11_db"
echo "s11_source_db = $&s11_source_db"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "vgate_max_v = $&vgate_max_v"
echo "vgate_min_v = $&vgate_min_v"
echo "vgs_max_v = $&vgs_max_v"
echo "idd_ma = $&idd_ma"
.endc

.end
