Local rail RF start
===================

The undershoot boost of navec_rail (see "Local rail") was not the first version tried. Unless a
run is named, every figure here comes from the schematic, from the rail's block bench (tb/rail.sp)
run by ngspice outside signoff with a copy of the header that signoff writes for the corner, on
working copies of the rail of commit 2708ec9 that are not kept.

The first boost rectified at UX with a PMOS diode to VDRV (XUD). XUQ, a 2 um copy of XHQ, sank
half of the REFS side's current at UX, and XUP, a 22.4 um copy of XHP1, sourced 0.7 of the FB
side's, so that the excess above a ratio of 1.4 flowed through XUD. XUO and XUI passed three and
six times XUD's current into OUT1 and PIZ, as they still do. The first three sections use it.

Load-stop peak with the boost alone
-----------------------------------

With the boost and the 4 nF of decoupling that the rail had, the RF start at ff_hot sagged by
112 mV from the quiet level instead of 199 mV, and VDRVI came back within 50 mV after 56 ns. The
peak after the load stop at 700 ns rose, though, at every corner where the rail regulates.

==================  ====================  ====================
Corner              Peak VDRVI, no boost  Peak VDRVI, boost
==================  ====================  ====================
ff_hot              1.8023 V              1.8088 V
ff_cold             1.8045 V              1.8094 V
x_ss_hot_highdrv    1.8150 V              1.8221 V
x_ss_cold_highdrv   1.8148 V              1.8207 V
==================  ====================  ====================

Row rail_mismatch had only 4.8 mV of margin at ff_hot, less than this rise.

Cause
-----

Without the boost the load stopped while VDRVI was still about 90 mV under its set point (1.669 V
at 700 ns at ff_hot), and the shunt's threshold was far away. With the boost VDRVI was at 1.735 V.
While VDRVI sits under its set point HX rests at 0.36 to 0.38 V, well under the shunt's working
level, so the shunt took about 20 ns after the stop to carry its first 10 mA, and the 25 mA that
the pass device kept supplying in that time charged the decoupling. The old bench's 300 ns burst
hid the same peak, since a longer burst would have let the slow loop recover as well.

Three ways to cut the peak that were not kept
---------------------------------------------

==========================================================  ==============================================
Version                                                     Result at ff_hot, and ff_cold where run
==========================================================  ==============================================
XHO, a 1/300 or 1/600 copy of the shunt's current           Peak 1.8089 V either way. OUT1 fell faster,
pulling OUT1 down                                           but only once the shunt already conducted
A cut on an overshoot built like the boost, FB's side       XYP 16 um: the cut conducts at rest, and
sourced by XYP and REFS's side sunk by XYQ (W 2 um) at      VDRVI with EN low falls to 1.7394 V (ff_hot)
UY, driving OUT1 and PIZ down                               and 1.7287 V (ff_cold) from 1.758 V.
                                                            XYP 20 um: 1.7065 and 1.6971 V.
                                                            XYP 12 um: peak 1.8096 and 1.8088 V
Decoupling of 5 nF                                          Peak 1.8039 V
==========================================================  ==============================================

The cut's threshold is a ratio of two mirrored currents, and XYP's drain sits about 0.6 V lower
than its diode's, so with L of 0.5 um its current grows with that drop. The threshold therefore
either fell inside the normal operating point or moved beyond the peak.

Decoupling
----------

The decoupling is 6 nF (thin-oxide MOS, 0.78 mm2 of gate, from 0.52 mm2). The peak after the stop
is then 1.8004 V at ff_hot and 1.8017 V at ff_cold (``signoff sim signoff/navec.toml rail --corner C
--samples 0 -j 1`` on commit 11c1992), under what the rail without the boost gave, and the RF
start's sag falls further to 81 mV (ff_hot) and 68 mV (ff_cold). Over 30 mismatch samples at
ff_hot (``signoff sim signoff/navec.toml rail --corner ff_hot --samples 30 -j 1``, same commit) the
peak was at most 1.8311 V (sample 22).

Boost threshold
---------------

The boost must stay off at rest, or it joins the small-signal loop and moves the set point. With
XUP at 19.2 um (a ratio of 1.2 of REFS's side to FB's) the rail's VDRV current with EN low at
ff_hot rose from 2.85 to 3.03 mA and VDRVI with EN low by 1.8 mV, so the boost conducted at rest.
At 20.8 um (1.3) the current still rose by 32 uA, so the first boost kept 22.4 um (1.4).

Integrator wound up before the rail starts
------------------------------------------

The first boost, with the 6 nF, took VDRVI to 1.9741 V (ff_hot) and 1.9765 V (ff_cold) on the 1 us,
5 us and EN-late VDRV ramps (``signoff sim signoff/navec.toml rail_ramp --corner C --samples 0 -j
1`` on commit 11c1992), against 1.84 V in row rail_ramp and 1.7575 V without the boost. A 1 us
ramp at ff_cold with waveforms showed the cause. While VDRVI was still near VSS, UX sat near
0.56 V through XUD, and XUP, whose source and well are VDRVI and whose gate HD was at VSS,
conducted backwards from UX into VDRVI. XUD carried that current, and XUO and XUI copied it into
OUT1 and PIZ, which reached VDRV within the first microsecond. When the reference started at about
4 us, MN turned fully on and the pass device with it, until the shunt and the error amplifier
pulled VDRVI down to the soft start's level.

Rectifier on VDRVI's side
-------------------------

The boost now rectifies on VDRVI's side. XUA and XUF copy the FB side's current, XUG sinks it at
UX, XUB sources the REFS side's copy, and the excess flows into XUN, a diode to VSS. XUE copies
XUN's current into XUD, on VDRV. While VDRVI is low, nothing reaches XUN, and no device at UX can
sit above its own well. The 1 us ramp at ff_cold then rose without a spike (1.177 V at 20 us,
still following the soft start), and row rail_ramp gave 1.7575 V at ff_hot and ff_cold on commit
4cc8a86.

With XUB at 8 um and XUA at 11.2 um (a nominal ratio of 1.4) the boost conducted at rest. The rail's
VDRV current with EN low at ff_hot was 3.05 mA, and VDRVI with EN low 1.7598 V, against 2.75 mA and
1.7581 V without the boost, because XUB's drain now sits lower than its diode's. XUB is 6.4 um (a
nominal ratio of 1.75), which gave 2.87 mA and 1.7582 V.

Boost's mirror left to leakage
------------------------------

On commit 1de2604 the stress bench stopped at ff_hot in its drive run, at its first time step
(``signoff sim signoff/navec.toml stress --corner ff_hot --samples 0 -j 1``): "Timestep too small
at 2e-17 s", with the whole chip's nodes moved by 0.22 V against the board's ground. The other
three runs of that bench and every corner of the rail bench were not affected. With the boost off,
nothing but leakage set UD, the node between XUE and XUD, and the operating point that the
simulator found for it (1.49 V with VDRV at 1.98 V) left the first step without a consistent
solution. A copy of the deck with XUO and XUI disconnected, or with any resistor to a supply at UD,
UX or UF, ran. XRUD, about 4 Mohm of res_xhigh_po from UD to VDRV, now holds the mirror off. At
ff_hot the rail bench's RF-start sag moved from 80.9 to 81.9 mV and its recovery from 56.1 to
55.3 ns, and rail_ramp gave 1.7571 V at ff_hot and 1.7575 V at ff_cold (same bench, commit with
XRUD). Row stability at ff_cold gave 50.0 deg.
