* navec loop stability bench

* Each loop is broken by a 0 V source (a on the amplifier input, f on the returning side) and a current
* source into f. One run injects voltage, the other current, and the loop gain follows from both
* (Middlebrook's double injection).
.include $ROOT/ip/navec_rail.sp

.param vac = 1
.param iac = 0

* supplies and enables, EN high
Vdrv VDRV 0 {vdd}
Vpa VDDPA 0 {vddpa}
Veni ENI 0 {vdd}
Venb ENB 0 0

* RF source at rest, 50 ohm and the input bondwire
Rsrc RFSRC 0 50
Lbin RFSRC rfb 1n
Rbin rfb RFIN 0.1

* input stage, wired as in navec_input with its feedback broken at gin
Xmatch RFIN gin 0 navec_input_match
Xamp gin RFDRV ENI ENB VDRV 0 navec_input_amp
Xfeedback RFDRV ginf 0 navec_input_feedback
Vinput gin ginf DC 0 AC {vac}
Iinput 0 ginf DC 0 AC {iac}

* next stages: driver, core, and a bench bias for VCAS through 1 kohm
Xdriver RFDRV DIN DRV_OK ENI ENB VDRV 0 navec_driver
Xcore DIN RFOUT VCAS VDRV 0 navec_core
Vcas vcassrc 0 {0.97 * vdd}
Rcas vcassrc VCAS 1k
Rfeed VDDPA RFOUT 50

* closed input stage with the same source, to check that the break keeps the operating point
Rsrcref RFSRCR 0 50
Lbinref RFSRCR rfbr 1n
Rbinref rfbr RFINR 0.1
Xreference RFINR RFDRVR ENI ENB VDRV 0 navec_input
Xdriverref RFDRVR DINR DRV_OKR ENI ENB VDRV 0 navec_driver
CDINR DINR 0 1.2p

* rest-off replica, wired as in navec_driver with its gate broken from its drain
Xrestbias rgate rdrain rvb ENI ENB VDRV 0 navec_driver_restbias
Vreplica rgate rdrain DC 0 AC {vac}
Ireplica 0 rdrain DC 0 AC {iac}

* local rail at its full and its light load, from the top of the VDRV range so that it regulates
* at every corner, with its loop broken at FB
Vrail RVDRV 0 1.98
Xrailfull RVDRV rfull rfullx RVDRV 0 navec_rail_core
Xdividerfull rfull rfullf 0 navec_rail_divider
Xdecapfull RVDRV rfull 0 navec_decap
Rfull rfull 0 71
Vrailfull rfullx rfullf DC 0 AC {vac}
Irailfull 0 rfullf DC 0 AC {iac}
Xraillight RVDRV rlight rlightx RVDRV 0 navec_rail_core
Xdividerlight rlight rlightf 0 navec_rail_divider
Xdecaplight RVDRV rlight 0 navec_decap
Rlight rlight 0 593
Vraillight rlightx rlightf DC 0 AC {vac}
Iraillight 0 rlightf DC 0 AC {iac}

* load of vb: the bias resistor into a copy of the first inverter, with the coupling capacitor to AC ground
XRB rvb rg1 0 sky130_fd_pr__res_high_po_0p35 L=50
Xfirst rg1 rs1 VDRV 0 navec_driver_stage
CG1 rg1 0 0.2p

.control
echo "stab: operating point"
op
let op_error_mv = 1000 * abs(v(gin) - v(xreference.gin))
print v(gin) v(xreference.gin) v(rdrain) v(rvb) v(rfull) v(rlight) v(xrailfull.ref) v(xraillight.ref)
echo "op_error_mv = $&op_error_mv"

* voltage injection, then current injection
echo "stab: voltage injection"
ac dec 40 1e3 1e11
alterparam vac = 0
alterparam iac = 1
reset
echo "stab: current injection"
ac dec 40 1e3 1e11

* loop gain of each loop from both runs
let tv_input = -ac1.v(ginf) / ac1.v(gin)
let ia_input = -ac2.i(vinput)
let ti_input = (1 - ia_input) / ia_input
let t_input = (tv_input * ti_input - 1) / (tv_input + ti_input + 2)
let tv_replica = -ac1.v(rdrain) / ac1.v(rgate)
let ia_replica = -ac2.i(vreplica)
let ti_replica = (1 - ia_replica) / ia_replica
let t_replica = (tv_replica * ti_replica - 1) / (tv_replica + ti_replica + 2)
let tv_full = -ac1.v(rfullf) / ac1.v(rfullx)
let ia_full = -ac2.i(vrailfull)
let ti_full = (1 - ia_full) / ia_full
let t_full = (tv_full * ti_full - 1) / (tv_full + ti_full + 2)
let tv_light = -ac1.v(rlightf) / ac1.v(rlightx)
let ia_light = -ac2.i(vraillight)
let ti_light = (1 - ia_light) / ia_light
let t_light = (tv_light * ti_light - 1) / (tv_light + ti_light + 2)
let gain_full = db(t_full)
let gain_light = db(t_light)
let phase_full = 180 / pi * cph(t_full)
let phase_light = 180 / pi * cph(t_light)
let gain_input = db(t_input)
let gain_replica = db(t_replica)
let phase_input = 180 / pi * cph(t_input)
let phase_replica = 180 / pi * cph(t_replica)
let dc_gain_input = gain_input[0]
let dc_gain_replica = gain_replica[0]
print dc_gain_input dc_gain_replica

* phase margin: the least over every 0 dB crossing of each loop; a loop that never crosses keeps 180
echo "stab: phase margins"
let pm_input_deg = 180
let pm_replica_deg = 180
let pm_rail_deg = 180
let crossings_rail = 0
let crossings_input = 0
let crossings_replica = 0
let points = length(gain_input)
let k = 1
dowhile k < points
  let j = k - 1
  if (gain_input[$&j] ge 0) ne (gain_input[$&k] ge 0)
    let crossings_input = crossings_input + 1
    let margin = 180 + phase_input[$&k]
    if margin < pm_input_deg
      let pm_input_deg = margin
    end
  end
  if (gain_replica[$&j] ge 0) ne (gain_replica[$&k] ge 0)
    let crossings_replica = crossings_replica + 1
    let margin = 180 + phase_replica[$&k]
    if margin < pm_replica_deg
      let pm_replica_deg = margin
    end
  end
  if (gain_full[$&j] ge 0) ne (gain_full[$&k] ge 0)
    let crossings_rail = crossings_rail + 1
    let margin = 180 + phase_full[$&k]
    if margin < pm_rail_deg
      let pm_rail_deg = margin
    end
  end
  if (gain_light[$&j] ge 0) ne (gain_light[$&k] ge 0)
    let crossings_rail = crossings_rail + 1
    let margin = 180 + phase_light[$&k]
    if margin < pm_rail_deg
      let pm_rail_deg = margin
    end
  end
  let k = k + 1
end
* a loop whose gain never crosses 0 dB has no margin to judge, and is a failure of the bench
if crossings_input eq 0 or crossings_replica eq 0 or crossings_rail eq 0
  echo "stab: a loop gain never crosses 0 dB (input $&crossings_input, replica $&crossings_replica, rail $&crossings_rail crossings)"
  quit 1
end
let pm_deg = pm_input_deg
if pm_replica_deg < pm_deg
  let pm_deg = pm_replica_deg
end
if pm_rail_deg < pm_deg
  let pm_deg = pm_rail_deg
end

echo "crossings_input = $&crossings_input"
echo "crossings_replica = $&crossings_replica"
echo "dc_gain_input_db = $&dc_gain_input"
echo "dc_gain_replica_db = $&dc_gain_replica"
echo "pm_input_deg = $&pm_input_deg"
echo "pm_replica_deg = $&pm_replica_deg"
echo "crossings_rail = $&crossings_rail"
echo "pm_rail_deg = $&pm_rail_deg"
echo "pm_deg = $&pm_deg"
.endc

.end
