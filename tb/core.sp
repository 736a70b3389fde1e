* navec core bench

.include $ROOT/tb/board.sp
.include $ROOT/ip/navec_decap.sp

.param period = {1/f0}
.param tedge = 40p
.param duty = 0.43
.param tstop = 25n

* DIN from the last driver inverter's output resistance, low (switch on) for 43% of each period
* 32 ohm is 0.75 VDD / Idsat of XP4 and XN4 at tt (35 and 30 ohm), averaged over both edges
Vdin dinsrc VSS PULSE({vdd} 0 {period} {tedge} {tedge} {duty*period - tedge} {period})
Rdin dinsrc DIN 32

* VCAS at 0.97 VDRV through the bias divider's upper leg, with its MIM decoupling
Vcas vcassrc VSS {0.97*vdd}
XRCAS vcassrc VCAS VSS sky130_fd_pr__res_high_po_5p73 L=6.0
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=56

* VDRVI from the board supply through its bondwire and the on-chip decoupling, without the local rail
Xdecap VDRV VDRV VSS navec_decap
Xcore DIN RFOUT VCAS VDRV VSS navec_core

* board network, its RF input and enable idle
Xboard RFIN RFOUT EN VDRV VSS 0 0 VDRVSRC VDDPA OUT board
Vdrv VDRVSRC 0 {vdd}
Vpa VDDPA 0 {vddpa}

.csparam tstop = {tstop}

.control
set num_threads=1
save v(out) i(vpa) v(rfout) v(vss) v(xcore.g1) v(din)
echo "core: transient of the drawn core into the board network"
tran 2p $&tstop 0 4p
wrdata core.txt v(out) i(vpa) v(rfout) v(vss) v(xcore.g1) v(din)
.endc
.end
