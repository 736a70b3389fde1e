* navec switch stack

.include $ROOT/tb/board.sp

* switching at the design point, DIN from a bench pulse (duty 0.43 at M1's gate), for the peak current
Vdin5 dsrc vss5 pulse({vdd} 0 0 30p 30p 226p 512.8p)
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

* switch on, drain forced
Vdrv vdrv 0 {vdd}
Vcas vcas 0 {0.97*vdd}
Vdin din 0 0
Vd drain 0 0.1
Xon din drain vcas vdrv 0 navec_core

* switch on, drain current forced to the peak
Vdin2 din2 0 0
Ipeak vdrv drain2 0.2
Xpeak din2 drain2 vcas vdrv 0 navec_core

* switch off, drain capacitance
Vdin3 din3 vdrv 0
Vd3 drain3 0 {vddpa} ac 1
Xoff din3 drain3 vcas vdrv 0 navec_core

* switch off with a 1 um MIM pair, and that pair alone, to split out M2's share
Vdin4 din4 vdrv 0
Vd4 drain4 0 {vddpa} ac 1
Xsmall din4 drain4 vcas vdrv 0 navec_core lmim=1
Vm mim 0 {vddpa} ac 1
Xc1 mim mid sky130_fd_pr__cap_mim_m3_1 W=30 L=1
Xc2 mid 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=1
Rm mid 0 10k

.control
set num_threads=1

* peak switch current over the last 10 periods
tran 2p 24.6n 19.5n 2p
meas tran ipk max i(vsense) from=19.5n to=24.6n
let ipk_ma = 1000*ipk
echo "ipk_ma = $&ipk_ma"
set ipk = $&ipk_ma
set ipk_a = $&ipk

* on-resistance at 0.1 V
op
let ron_ohm = 0.1/(-i(vd))
echo "ron_ohm = $&ron_ohm"

* M2 saturation current with the drain at 3 V
alter vd dc = 3
op
let isat_ma = -1000*i(vd)
echo "isat_ma = $&isat_ma"
set isat = $&isat_ma

* drain capacitance at VDDPA; M2's share leaves out the MIM pair and the drain wire estimate
ac lin 1 1.95e9 1.95e9
let cp = real(imag(-i(vd3))/(2*3.141592653589793*1.95e9))
let csmall = real(imag(-i(vd4))/(2*3.141592653589793*1.95e9))
let cmim = real(imag(-i(vm))/(2*3.141592653589793*1.95e9))
let coss = csmall - cmim - 80e-15
let isat_ratio = $isat/$ipk
let coss_pf = 1e12*coss
let cp_pf = 1e12*cp
let coss_frac = coss/cp
echo "isat_ratio = $&isat_ratio"
echo "coss_pf = $&coss_pf"
echo "cp_pf = $&cp_pf"
echo "coss_frac = $&coss_frac"

* M1 drop at the peak switch current
alter ipeak dc = $ipk_a
op
let m1_drop_v = v(xpeak.s2)
echo "m1_drop_v = $&m1_drop_v"

.endc
.end
