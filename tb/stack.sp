* navec switch stack

* switch on, drain forced
Vdrv vdrv 0 {vdd}
Vcas vcas 0 {0.97*vdd}
Vdin din 0 0
Vd drain 0 0.1
Xon din drain vcas vdrv 0 navec_core

* switch on, drain current forced
Vdin2 din2 0 0
Ipk vdrv drain2 0.27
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
let vpa = v(drain3)
set vpa = $&vpa

* drain capacitance at VDDPA; M2's share leaves out the MIM pair and the drain wire estimate
ac lin 1 1.95e9 1.95e9
let cp = real(imag(-i(vd3))/(2*3.141592653589793*1.95e9))
let csmall = real(imag(-i(vd4))/(2*3.141592653589793*1.95e9))
let cmim = real(imag(-i(vm))/(2*3.141592653589793*1.95e9))
let coss = csmall - cmim - 80e-15
let ipk = 3.66*$vpa*2*3.141592653589793*1.95e9*cp
let ipk_ma = 1000*ipk
let isat_ratio = $isat/ipk_ma
let coss_pf = 1e12*coss
let cp_pf = 1e12*cp
let coss_frac = coss/cp
echo "ipk_ma = $&ipk_ma"
echo "isat_ratio = $&isat_ratio"
echo "coss_pf = $&coss_pf"
echo "cp_pf = $&cp_pf"
echo "coss_frac = $&coss_frac"

* M1 drop at the peak switch current
alter ipk dc = $&ipk
op
let m1_drop_v = v(xpeak.s2)
echo "m1_drop_v = $&m1_drop_v"
.endc
.end
