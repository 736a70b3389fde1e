navec local rail under the driver's load: enable, RF, a load stop and enable low

.include $ROOT/ip/navec_rail.sp
.include $ROOT/ip/navec_decap.sp

* driver supply: board decoupling and the 1 nH bondwire
Vdrv vdrvsrc 0 {vdd}
Rvdrv vdrvsrc vdrvb 0.05
Cdrv1 vdrvb vdrvc 100n
Rdrv1 vdrvc 0 0.04
Cdrv2 vdrvb vdrvd 100p
Rdrv2 vdrvd 0 0.04
Lbdrv vdrvb vdrv1 1n
Rbdrv vdrv1 vdrv 0.1

* driver load: 10 pC a cycle at 1.95 GHz while the RF runs, 3 mA of static load while enabled,
* each scaled with VDRVI as a CMOS load is
Vpulse pulse 0 pulse(0 1 0 50p 50p 100p 512.82p)
Vrf rfon 0 pwl(0 0 400n 0 400.5n 1 700n 1 700.5n 0 800n 0 800.5n 1 1000n 1 1000.5n 0)
Ven enon 0 pwl(0 0 20n 0 20.5n 1 1100n 1 1100.5n 0)
Vload vdrvi loadin 0
Bload loadin 0 i = (3m * v(enon) + 66.7m * v(rfon) * v(pulse)) * max(v(loadin), 0) / 1.8

Xdecap vdrv vdrvi 0 navec_decap
Xrail vdrv vdrvi 0 navec_rail

.control
set num_threads=1
save v(vdrvi) v(vdrv) v(vdrvsrc) i(vdrv) i(vload) v(xrail.xcore.g) v(xrail.xcore.out1) v(xrail.xcore.ref) v(xrail.xcore.reff)
echo "rail: transient to 1200 ns"
tran 10p 1200n 0 10p

* the rail's own current with EN low, and the level after EN with no RF
meas tran off_supply_a avg i(vdrv) from=5n to=18n
meas tran off_load_a avg i(vload) from=5n to=18n
let iq_off_ua = -(off_supply_a + off_load_a) * 1e6
meas tran vdrvi_off_start_v avg v(vdrvi) from=5n to=18n
meas tran vdrvi_quiet_v avg v(vdrvi) from=350n to=395n
meas tran supply_a avg i(vdrv) from=350n to=395n
meas tran load_a avg i(vload) from=350n to=395n
let iq_ua = -(supply_a + load_a) * 1e6

* loaded level, droop at RF arrival, and the peak over the whole run
meas tran vdrvi_load_v avg v(vdrvi) from=650n to=700n
meas tran vdd_v avg v(vdrvsrc) from=650n to=700n
let dropout_mv = 1000 * (vdd_v - vdrvi_load_v)
meas tran vdrvi_min_v min v(vdrvi) from=400n to=1000n
meas tran vdrvi_peak_v max v(vdrvi) from=0 to=1200n
meas tran vdrvi_stop_peak_v max v(vdrvi) from=700n to=800n
meas tran ref_v avg v(xrail.xcore.reff) from=350n to=395n
meas tran vdrvi_off_v max v(vdrvi) from=1150n to=1200n

* measure the RF start's sag, and the time until VDRVI stays within 50 mV of its quiet level
meas tran vdrvi_rf_min_v min v(vdrvi) from=400n to=700n
let rf_sag_mv = 1000 * (vdrvi_quiet_v - vdrvi_rf_min_v)
let rf_level = vdrvi_quiet_v - 0.05
let rf_recovery_ns = 0
if vdrvi_rf_min_v < rf_level
  meas tran rf_back_s when v(vdrvi)=$&rf_level cross=last from=400n to=700n
  let rf_recovery_ns = rf_back_s * 1e9 - 400
end
echo "iq_off_ua = $&iq_off_ua"
echo "iq_ua = $&iq_ua"
echo "dropout_mv = $&dropout_mv"
echo "rf_sag_mv = $&rf_sag_mv"
echo "rf_recovery_ns = $&rf_recovery_ns"
.endc
.end
