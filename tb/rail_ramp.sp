navec local rail over VDRV ramps

.include $ROOT/ip/navec_rail.sp
.include $ROOT/ip/navec_decap.sp

.param tramp = 1u
.param tenstart = 1n
.param tenend = 1u

* driver supply ramp: board decoupling and the 1 nH bondwire
Vdrv vdrvsrc 0 pwl(0 0 {tramp} {vdd})
Rvdrv vdrvsrc vdrvb 0.05
Cdrv1 vdrvb vdrvc 100n
Rdrv1 vdrvc 0 0.04
Cdrv2 vdrvb vdrvd 100p
Rdrv2 vdrvd 0 0.04
Lbdrv vdrvb vdrv1 1n
Rbdrv vdrv1 vdrv 0.1

* enable at the VDRV level through 1 kohm
Veni enisrc 0 pwl(0 0 {tenstart} 0 {tenend} {vdd})
Reni enisrc eni 1k
Ceni eni 0 50f

* static load of the enabled driver, scaled with VDRVI as a CMOS load is
Vload vdrvi loadin 0
Bload loadin 0 i = 3m * min(max(v(eni) / 1.6, 0), 1) * max(v(loadin), 0) / 1.8

Xdecap vdrv vdrvi 0 navec_decap
Xrail vdrv vdrvi 0 navec_rail

.control
set num_threads=1
save v(vdrvi) v(xrail.xcore.ref)

* VDRV over 1 us with EN high
* The set point rises over about 50 us, so every case runs 150 us past the ramp with a long
* step, since nothing switches.
echo "rail_ramp: VDRV over 1 us, EN high"
tran 1n 150u 0 50n
meas tran ramp1_peak_v max v(vdrvi)
meas tran ramp1_ref_peak_v max v(xrail.xcore.ref)
meas tran ramp1_end_v avg v(vdrvi) from=140u to=150u
let rise_level = 0.98 * ramp1_end_v
meas tran ramp1_rise_s when v(vdrvi)=rise_level rise=1
let ramp1_rise_us = ramp1_rise_s * 1e6
echo "ramp1_rise_us = $&ramp1_rise_us"
set ramp1 = "$&ramp1_peak_v"

* VDRV over 5 us with EN high
echo "rail_ramp: VDRV over 5 us, EN high"
alterparam tramp = 5u
alterparam tenend = 5u
reset
tran 1n 155u 0 50n
meas tran ramp5_peak_v max v(vdrvi)
meas tran ramp5_ref_peak_v max v(xrail.xcore.ref)
set ramp5 = "$&ramp5_peak_v"

* VDRV over 100 us with EN high
echo "rail_ramp: VDRV over 100 us, EN high"
alterparam tramp = 100u
alterparam tenend = 100u
reset
tran 10n 250u 0 100n
meas tran ramp100_peak_v max v(vdrvi)
meas tran ramp100_ref_peak_v max v(xrail.xcore.ref)
set ramp100 = "$&ramp100_peak_v"

* VDRV over 1 us, EN rising 1 us later
echo "rail_ramp: VDRV over 1 us, EN 1 us later"
alterparam tramp = 1u
alterparam tenstart = 2u
alterparam tenend = 2.001u
reset
tran 1n 150u 0 50n
meas tran en_late_peak_v max v(vdrvi)
meas tran en_late_ref_peak_v max v(xrail.xcore.ref)
set enlate = "$&en_late_peak_v"

* worst of the four
let vdrvi_peak_v = $ramp1
if $ramp5 > vdrvi_peak_v
  let vdrvi_peak_v = $ramp5
end
if $ramp100 > vdrvi_peak_v
  let vdrvi_peak_v = $ramp100
end
if $enlate > vdrvi_peak_v
  let vdrvi_peak_v = $enlate
end
echo "vdrvi_peak_v = $&vdrvi_peak_v"
.endc
.end
