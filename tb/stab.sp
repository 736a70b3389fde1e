* navec loop stability bench

* Each loop is broken by a 0 V source (a on the amplifier input, f on the returning side) and a current
* source into f. One run injects voltage, the other current, and the loop gain follows from both
* (Middlebrook's double injection).
.include $ROOT/ip/navec_rail.sp
.include $ROOT/ip/navec_decap.sp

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

* local rail, each case with its loop broken at FB: at VDRV 1.98 V with the full (71 ohm), light
* (593 ohm) and RF-start (50 ohm) load, then at full load from regulation down into dropout
Vrail1 rs1 0 1.98
Xrailcore1 rs1 rv1 rx1 0 navec_rail_core
Xraildivider1 rs1 rv1 rf1 0 navec_rail_divider
Xraildecap1 rs1 rv1 0 navec_decap
Rrail1 rv1 0 71
Vinj1 rx1 rf1 DC 0 AC {vac}
Iinj1 0 rf1 DC 0 AC {iac}
Vrail2 rs2 0 1.98
Xrailcore2 rs2 rv2 rx2 0 navec_rail_core
Xraildivider2 rs2 rv2 rf2 0 navec_rail_divider
Xraildecap2 rs2 rv2 0 navec_decap
Rrail2 rv2 0 593
Vinj2 rx2 rf2 DC 0 AC {vac}
Iinj2 0 rf2 DC 0 AC {iac}
Vrail3 rs3 0 1.98
Xrailcore3 rs3 rv3 rx3 0 navec_rail_core
Xraildivider3 rs3 rv3 rf3 0 navec_rail_divider
Xraildecap3 rs3 rv3 0 navec_decap
Rrail3 rv3 0 50
Vinj3 rx3 rf3 DC 0 AC {vac}
Iinj3 0 rf3 DC 0 AC {iac}
Vrail4 rs4 0 1.90
Xrailcore4 rs4 rv4 rx4 0 navec_rail_core
Xraildivider4 rs4 rv4 rf4 0 navec_rail_divider
Xraildecap4 rs4 rv4 0 navec_decap
Rrail4 rv4 0 71
Vinj4 rx4 rf4 DC 0 AC {vac}
Iinj4 0 rf4 DC 0 AC {iac}
Vrail5 rs5 0 1.86
Xrailcore5 rs5 rv5 rx5 0 navec_rail_core
Xraildivider5 rs5 rv5 rf5 0 navec_rail_divider
Xraildecap5 rs5 rv5 0 navec_decap
Rrail5 rv5 0 71
Vinj5 rx5 rf5 DC 0 AC {vac}
Iinj5 0 rf5 DC 0 AC {iac}
Vrail6 rs6 0 1.80
Xrailcore6 rs6 rv6 rx6 0 navec_rail_core
Xraildivider6 rs6 rv6 rf6 0 navec_rail_divider
Xraildecap6 rs6 rv6 0 navec_decap
Rrail6 rv6 0 71
Vinj6 rx6 rf6 DC 0 AC {vac}
Iinj6 0 rf6 DC 0 AC {iac}
Vrail7 rs7 0 1.62
Xrailcore7 rs7 rv7 rx7 0 navec_rail_core
Xraildivider7 rs7 rv7 rf7 0 navec_rail_divider
Xraildecap7 rs7 rv7 0 navec_decap
Rrail7 rv7 0 71
Vinj7 rx7 rf7 DC 0 AC {vac}
Iinj7 0 rf7 DC 0 AC {iac}

* start each rail's reference near its level: without this Newton fails, and the transient fallback
* can stop before the rails' soft start has settled
.nodeset v(xrailcore1.ref)=1.23 v(xrailcore2.ref)=1.23 v(xrailcore3.ref)=1.23 v(xrailcore4.ref)=1.23 v(xrailcore5.ref)=1.23 v(xrailcore6.ref)=1.23 v(xrailcore7.ref)=1.23
.nodeset v(xrailcore1.refs)=1.235 v(xrailcore2.refs)=1.235 v(xrailcore3.refs)=1.235 v(xrailcore4.refs)=1.235 v(xrailcore5.refs)=1.235 v(xrailcore6.refs)=1.235 v(xrailcore7.refs)=1.235
.nodeset v(xrailcore1.reff)=1.23 v(xrailcore2.reff)=1.23 v(xrailcore3.reff)=1.23 v(xrailcore4.reff)=1.23 v(xrailcore5.reff)=1.23 v(xrailcore6.reff)=1.23 v(xrailcore7.reff)=1.23
.nodeset v(xrailcore1.refsf)=1.235 v(xrailcore2.refsf)=1.235 v(xrailcore3.refsf)=1.235 v(xrailcore4.refsf)=1.235 v(xrailcore5.refsf)=1.235 v(xrailcore6.refsf)=1.235 v(xrailcore7.refsf)=1.235
.nodeset v(rv1)=1.75 v(rv2)=1.75 v(rv3)=1.75 v(rv4)=1.75 v(rv5)=1.75 v(rv6)=1.76 v(rv7)=1.58

* load of vb: the bias resistor into a copy of the first inverter, with the coupling capacitor to AC ground
XRB rvb rg1 0 sky130_fd_pr__res_high_po_0p35 L=50
Xfirst rg1 rs1 VDRV 0 navec_driver_stage
CG1 rg1 0 0.2p

.control
echo "stab: operating point"
op
let op_error_mv = 1000 * abs(v(gin) - v(xreference.gin))
print v(gin) v(xreference.gin) v(rdrain) v(rvb) v(rv1) v(rv2) v(rv3) v(rv4) v(rv5) v(rv6) v(rv7) v(xrailcore1.reff)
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
  let k = k + 1
end
* rail cases: each crossing counts; a case at 1.98 V must cross, one from the span only where its
* gain at DC is above 0 dB, since below that the rail is in dropout and has no loop to judge
echo "stab: rail loop"
let pm_rail_deg = 180
let crossings_rail = 0
let rail_open = 0
foreach case 1 2 3 4 5 6 7
  let tv = -ac1.v(rf$case) / ac1.v(rx$case)
  let ia = -ac2.i(vinj$case)
  let ti = (1 - ia) / ia
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain = db(t)
  let phase = 180 / pi * cph(t)
  let dc_gain = gain[0]
  let case_pm = 180
  let case_crossings = 0
  let k = 1
  dowhile k < points
    let j = k - 1
    if (gain[$&j] ge 0) ne (gain[$&k] ge 0)
      let case_crossings = case_crossings + 1
      let margin = 180 + phase[$&k]
      * fold the unwrapped phase into one turn
      let margin = margin - 360 * ceil((margin - 180) / 360)
      if margin < case_pm
        let case_pm = margin
      end
    end
    let k = k + 1
  end
  if case_crossings eq 0 and ($case le 3 or dc_gain > 0)
    let rail_open = rail_open + 1
  end
  let crossings_rail = crossings_rail + case_crossings
  if case_pm < pm_rail_deg
    let pm_rail_deg = case_pm
  end
  echo "rail case $case: dc gain $&dc_gain dB, $&case_crossings crossings, margin $&case_pm deg"
end

* a loop whose gain never crosses 0 dB has no margin to judge, and is a failure of the bench
if crossings_input eq 0 or crossings_replica eq 0 or rail_open > 0
  echo "stab: a loop gain never crosses 0 dB (input $&crossings_input, replica $&crossings_replica crossings, $&rail_open rail cases)"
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
