Drive dropout at a slow, cold crossing
======================================

What failed
-----------

At ss, -40 C, VDRV 1.62 V, resistors and MIM capacitors at their low corner and VDDPA 1.8 V, the
whole circuit's drive into M1 dropped out in bursts. G1 switched M1 for about 10 ns, then stayed
low for about 10 ns, over and over, while DRV_OK stayed high. The pa bench at that corner
(``signoff sim tb/crossings.toml pa --corner x_ss_cold_lowrc --samples 0 -j 1`` on the circuit of
commit 532f21b, with the bench edited to save its last 300 ns) read a weakest period of
-21.3 dBm against a median of 15.9 dBm, a dip of 37 dB, while the output power over its usual
20-period window still read 16.6 dBm, and the duty moved by 0.31 over the run. No crossing run
combined slow transistors, -40 C, VDRV 1.62 V and low passives: the slow, cold crossings kept high
res and cap, and the low ones ran at 85 C.

Cause
-----

The input stage's output p swings from about 0.11 to 1.32 V there, and the 0.2 pF coupling
capacitor XCC against about 40 fF on g1 passes 83% of that swing, so g1 peaked near 1.055 V
around its 0.51 V rest bias, a quarter of the first inverter's 0.67 V trip below it. g1 then
stayed above the trip for too short a part of each cycle: the first inverter's pulse was shorter
than the trim's target, node a peaked at 1.10 V in the weak cycles against 1.45 V in the good
ones, the on-time cut never fired and vtrim sat at its floor near 0.22 V, so the trim loop had no
authority left. The MIM capacitor's low corner shrinks XCC but not g1's gate capacitance, which is
why the low passives bind. These figures come from a 400 ns copy of the pa deck at the same
corner that saves the driver's nodes, on the schematic blocks with the extracted core.

Attempts
--------

All attempts ran on 400 ns copies of the pa deck at x_ss_cold_lowrc, reading the last 200 ns, and
on a 480 ns copy at tt with EN low from 300 to 400 ns and the RF running, which reads the first
inverter's p-channel Vgs (VDRVI less g1) over EN's fall.

==============================================  ==========  ============  ===========  ===========
Driver                                          g1's peak   8 dBm         7 dBm        Vgs at EN
==============================================  ==========  ============  ===========  ===========
XCC 0.2 pF, rest bias k = 3/4, before           1.055 V     drops out     not run      1.840 V
XCC 0.29 pF (12 x 12 um)                        1.063 V     steady        not run      not run
XCC 0.39 pF (14 x 14 um)                        1.076 V     steady        drops out    not run
XCC 0.51 pF (16 x 16 um)                        not read    not run       drops out    1.924 V
XCC 0.65 pF (18 x 18 um)                        not read    not run       drops out    1.939 V
XCC 0.8 pF (20 x 20 um)                         1.096 V     steady        steady       1.951 V
XCC 0.8 pF, g1 held at VSS by 4 um while off    not read    not run       not run      1.862 V
XCC 0.2 pF, k = 4/5                             1.084 V     steady        steady       1.793 V
XCC 0.39 pF, k = 4/5                            not read    not run       steady       1.859 V
==============================================  ==========  ============  ===========  ===========

The 0.8 pF capacitor was committed first (dead6a3). As EN falls, the input stage's output p
first rises as its footer turns off and then falls to VSS through its pull-down, and through
0.8 pF that fall drove g1 about 0.17 V below VSS. The stress bench at tt in the datasheet's record
on that commit read the first inverter's p-channel Vgs at 1.9503 V over the EN-low pulses, over
the 1.95 V rating. A 4 um n-channel device gated by ENB, holding g1 at VSS while disabled, was
committed next (ae0e426). It mended the long EN-low pulses, but over a 3 ns pulse it held g1 at VSS
while p was still raised, stored that level on the capacitor, and the stress bench at ss_hot read
the same Vgs at 2.1027 V. Smaller capacitors traded one margin against the other and dropped out
at 7 dBm available.

Fix
---

The rest bias sets g1's mean, and its offset below the trip sets how long g1 stays above the trip
in each cycle. The rest-off divider now takes k = 4/5 (five matched units, one above VB) instead of
3/4, with XCC at 0.2 pF as before, and the holding device is gone. g1's mean rises by about 35 mV
at x_ss_cold_lowrc, the cut fires with vtrim near 1.13 V, and the carrier holds there at 8 and at
7 dBm available. The rest offset is about 135 mV at ss_cold instead of 170 mV, and since g1 rests
higher, EN's fall drives it less far below VSS than before.

The higher rest bias costs stress margin at the fast corners. In the datasheet's record on commit
7f96186 the stress bench's least margin at ff_cold is +0.006 V, the driver's XN1 with VDS at
1.944 V when the RF arrives after EN, against +0.025 V (1.925 V at EN's rise) in the record on
commit b007ae9 with k = 3/4; at ff_hot it is +0.022 V against +0.029 V (commit 83901d5), the same
device when the RF returns after a 3 ns gap. The rows stress and stress_restart are met at every
corner. Why a fifth instead of a quarter lifts node a's overshoot by about 20 mV was not traced
further.

The crossing runs gain the corner x_ss_cold_lowrc, and the pa bench saves its last 300 ns and
gives the weakest period's dip below the median, which row carrier_steady holds to 1 dB at every
corner.
