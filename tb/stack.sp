* navec switch stack

.include $ROOT/tb/board.sp

* switching at the design point, DIN from a bench pulse whose width is trimmed below to a duty of 0.43
* at M1's gate, for the peak current
.param dinlow = 226p
Vdin5 dsrc vss5 pulse({vdd} 0 0 30p 30p {dinlow} 512.8p)
Rdin5 dsrc din5 5
Vcas5 vcasr5 vss5 {0.97*vdd}
Rcas5 vcasr5 vcas5 50
Ccas5 vcas5 vss5 100p
Vpa5 vddpa5 0 {vddpa}
Vdrv5 vdrvsrc5 0 {vdd}
Vsense drain5 core5 0
Rrf5 rfin5 0 1meg
Ren5 en5 0 1meg
Xswitch din5 core5 vcas5 vdrv5 vss5 navec_core
Xboard rfin5 drain5 en5 vdrv5 vss5 0 0 vdrvsrc5 vddpa5 out5 board

* switch on, drain forced; swept for the knee
Vdrv vdrv 0 {vdd}
Vcas vcas 0 {0.97*vdd}
Vdin din 0 0
Vd drain 0 0.1
Xon din drain vcas vdrv 0 navec_core

* switch off, drain capacitance
Vdin3 din3 vdrv 0
Vd3 drain3 0 {vddpa} ac 1
Xoff din3 drain3 vcas vdrv 0 navec_core

* the core's MIM pair alone (W 40 um, L 40 um each), to split out M2's share of Cp; what is left
* counts M2 and the drain's wiring together
Vm mim 0 {vddpa} ac 1
Xc1 mim mid sky130_fd_pr__cap_mim_m3_1 W=40 L=40
Xc2 mid 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40
Rm mid 0 10k

* Start the solver near the answer. With M1 off, S2 is held only by junction leakage, which is too
* small at -40 C for gmin or source stepping.
.nodeset v(xswitch.s2)={0.97*vdd - 0.3} v(xoff.s2)={0.97*vdd - 0.3}
.nodeset v(xon.s2)=0.04


.control
set num_threads=1

* bias point of the forced instances, before any sweep
op
let vs2_on_v = v(xon.s2)
echo "vs2_on_v = $&vs2_on_v"

* trim DIN's low time until G1 is above half its rail for 0.43 of the period, as the driver's duty trim holds it;
* each transient starts a new plot, so the loop keeps its state in variables
* Step by the secant after the first run, because the duty's slope against DIN's low time reaches about 4
* at ss_cold, where a unit-slope step oscillates.
set dinlow = 226e-12
set duty = 0
set lastlow = 0
set lastduty = 0
set pass = 0
repeat 6
  alterparam dinlow = $dinlow
  reset
  tran 2p 24.6n 19.5n 2p
  let g1v = v(xswitch.g1) - v(vss5)
  let half = 0.5*mean(v(vdrv5) - v(vss5))
  set half = $&half
  meas tran g1_rise when g1v=$half rise=1 td=20n
  set rise = $&g1_rise
  meas tran g1_fall when g1v=$half fall=1 td=$rise
  let g1_duty = (g1_fall - g1_rise)/512.8e-12
  set duty = $&g1_duty
  echo "stack: DIN low for $dinlow s gives a duty of $duty at G1"
  let slope = 1/512.8e-12
  if $pass > 0
    let slope = (g1_duty - $lastduty)/($dinlow - $lastlow)
  end
  if slope <= 0
    let slope = 1/512.8e-12
  end
  let next = $dinlow + (0.43 - g1_duty)/slope
  set lastlow = $dinlow
  set lastduty = $duty
  set dinlow = $&next
  let count = $pass + 1
  set pass = $&count
end
let g1_duty = $duty
if abs(g1_duty - 0.43) > 0.01
  echo "stack: the duty at G1 did not settle at 0.43"
  quit 1
end
echo "g1_duty = $&g1_duty"

* Take the peak switch current at the drain pin while G1 is high. The core's ground pin also carries
* the last stage's current, which drains G1's charge while G1 is still high, and the drain current
* charges Cp in the off phase, but with G1 high the drain sits near 0.2 V and Cp carries almost none.
let gate_on = (v(xswitch.g1) - v(vss5)) gt 0.9*(v(vdrv5) - v(vss5))
let iswitch = i(vsense) * gate_on * (time ge 19.5n)
let ipk = vecmax(iswitch)
let vdrain5 = v(core5) - v(vss5)
let peak = 0
let k = 0
let points = length(iswitch)
dowhile k < points
  if iswitch[$&k] ge ipk
    let peak = k
  end
  let k = k + 1
end
let vd_at_ipk_v = vdrain5[$&peak]
let ipk_ma = 1000*ipk
echo "ipk_ma = $&ipk_ma"
echo "vd_at_ipk_v = $&vd_at_ipk_v"
set ipk = $&ipk_ma
set ipk_a = $&ipk

* on-resistance at 0.1 V
op
let ron_ohm = 0.1/(-i(vd))
echo "ron_ohm = $&ron_ohm"

* Take M2's saturation current at the knee, where the stack's conductance has fallen to a tenth of its
* on-conductance. A drain of 3 V adds DIBL and channel-length modulation and overstates it.
dc vd 0 3 0.005
let idrain = -i(vd)
let gdrain = deriv(idrain)
let gon = gdrain[1]
let knee = 0
let k = 1
let points = length(gdrain)
dowhile k < points
  if knee eq 0
    if gdrain[$&k] < 0.1*gon
      let knee = k
    end
  end
  let k = k + 1
end
if knee eq 0
  echo "stack: no knee below 3 V"
  quit 1
end
let vknee_v = v(drain)[$&knee]
let isat_ma = 1000*idrain[$&knee]
let isat3_ma = 1000*idrain[points - 1]
echo "vknee_v = $&vknee_v"
echo "isat_ma = $&isat_ma"
echo "isat3_ma = $&isat3_ma"
set isat = $&isat_ma

* M1 drop at the peak switch current, from the drain sweep
let drop = v(xon.s2)
let k = 1
let m1_drop_v = -1
dowhile k < points
  if m1_drop_v < 0
    if idrain[$&k] ge $ipk_a
      let j = k - 1
      let m1_drop_v = drop[$&j] + (drop[$&k] - drop[$&j]) * ($ipk_a - idrain[$&j]) / (idrain[$&k] - idrain[$&j])
    end
  end
  let k = k + 1
end
if m1_drop_v < 0
  echo "stack: the sweep never reaches the peak current"
  quit 1
end
echo "m1_drop_v = $&m1_drop_v"

* drain capacitance at VDDPA, and M2's share without the MIM pair
ac lin 1 1.95e9 1.95e9
let cp = real(imag(-i(vd3))/(2*3.141592653589793*1.95e9))
let cmim = real(imag(-i(vm))/(2*3.141592653589793*1.95e9))
let coss = cp - cmim
let isat_ratio = $isat/$ipk
let coss_pf = 1e12*coss
let cp_pf = 1e12*cp
let coss_frac = coss/cp
echo "isat_ratio = $&isat_ratio"
echo "coss_pf = $&coss_pf"
echo "cp_pf = $&cp_pf"
echo "coss_frac = $&coss_frac"

.endc
.end
