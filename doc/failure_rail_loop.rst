Local rail loop at the fast corners
===================================

Every figure here comes from the schematic, from the rail's block bench
(``signoff sim signoff/navec.toml rail --corner C --samples 0``) on intermediate versions of
navec_rail that are not kept. The bench starts from EN low, enables at 20 ns, runs the driver's
load from 400 to 700 ns and from 800 to 1000 ns, and takes EN low at 1100 ns.

What failed
-----------

Four versions failed in turn, each at ff_cold unless noted.

==========================================================  ==================================================
Version                                                     Result
==========================================================  ==================================================
Series loop with a large integrator capacitor (35 pF)       VDRVI stayed at 0 V for 1.2 us
Comparators pulling the integrator up and the gate up       Start-up peak 2.03 V, VDRVI 1.6 to 1.95 V in a
                                                            limit cycle of about 200 ns
Both comparators acting on the gate, with 20 pF on it       Limit cycle from 0.4 to 1.94 V
Overshoot comparator driving a shunt from its tail level    Quiet supply current 37 mA (ff_cold) and
                                                            50 mA (ff_hot), the shunt half on
==========================================================  ==================================================

Cause
-----

The pass device's gate holds about 35 pF, and the load stops within a cycle, so a linear loop that
cuts 25 mA within about 10 ns would need a gate pole near 40 MHz, about 100 ohms at the gate. A
comparator that moves the gate with a current instead integrates on that capacitance, and with the
comparator's own delay the two integrators (gate and VDRVI) ring, so the rail hunted between its
two thresholds. The integrator of the series loop, sized for a phase margin at light load, is far
too slow to take part in start-up, and pushing it from a comparator winds it up. A comparator's
low output level is its tail node, 0.3 to 1 V, which left the devices it drives partly on.

Fix
---

The overshoot comparator now drives a thin-oxide shunt on VDRVI through two inverters, so the fast
path no longer passes through the gate and its low level is VSS. The undershoot comparator still
pulls the gate down, through two inverters with a high trip point, for start-up and for the RF
arrival. The shunt's trip was moved from 21 mV to 43 mV above the set point, since the comparator's
systematic offset had it trip in steady state. The start-up overshoot at ff is open (see "Local rail").

Thin oxide on VDRV and the shunt's steady current
-------------------------------------------------

The next version, with the thin-oxide shunt above, failed in two ways. Its figures come from the
schematic with the drawn core's merged netlist.

===============================================================  ========  ==================================
Run                                                              Corner    Result
===============================================================  ========  ==================================
``signoff sim signoff/navec.toml rail --corner ff_hot``          ff_hot    Rail current with no RF 14.5 mA
``signoff sim signoff/navec.toml pa --corner ff_hot``            ff_hot    VDRV current 81.0 mA (28.6 mA with
                                                                           VDRVI tied to VDRV), PAE 19.1%
``signoff sim signoff/navec.toml stress --corner ff_cold``       ff_cold   margin_v -0.521 V, worst device
                                                                           xpa.xrail.xcore.xda1 (Vgs 2.47 V)
===============================================================  ========  ==================================

The reference, the error amplifier and both comparators' inputs and loads were thin oxide on the
raw VDRV, so at ff (1.98 V) any of them that was switched off or slewing saw more than its 1.95 V
rating. The shunt and the series loop regulated to two levels only 43 mV apart, and the comparator's
offset and the loop's error put VDRVI between them, so the shunt conducted in steady state and
burned the driver's whole current a second time.

Every device on VDRV is now thick oxide, and the shunt is gone. An overshoot turns the pass device
off through its gate instead (see "Local rail").

Comparators carrying the load at ff
-----------------------------------

With the shunt gone and the pass gate pulled to VDRV on overshoot, the rail limit-cycles at ff
while the RF runs (``signoff sim signoff/navec.toml rail --corner ff_hot`` and ``--corner ff_cold``,
schematic). VDRVI swings between 1.28 and 1.87 V at ff_hot and between 1.32 and 1.89 V at ff_cold
over a period of 100 to 150 ns. The series loop's output (OUT1) sits between 0.3 and 0.6 V and slews
at about 3 V/us on its integrator, a level at which MN, now thick oxide, barely conducts, so it
cannot carry the pass device's 25 mA through the replica. The two comparators therefore carry the whole load, one pulling
the gate to VSS and the other to VDRV, and the 4 nF on VDRVI integrates the difference. A version
with a faster OUT1 (2.7 pF on the integrator and MN four times wider) was not kept. It raised the
loaded level to 1.64 V (ff_hot) and 1.71 V (ff_cold) but the peak to 1.93 and 1.92 V, from the same
bench. This is open. A fix needs an error amplifier that can slew OUT1 over MN's whole range within
about 20 ns (a class-AB output stage, or the amplifier driving the gate directly with the replica removed),
after which the undershoot comparator can go and the overshoot path acts only on a load stop.

Linear series loop with a shunt clamp
-------------------------------------

Both comparators were removed. The series loop is now linear (an amplifier with a PI network
driving MN and the 1/50 replica MD), and a thin-oxide shunt on VDRVI, driven by a current-mode
amplifier that compares FB with REFS 1.4% above REF, catches the load stops. Every figure below
comes from the schematic, from the rail's block bench
(``signoff sim signoff/navec.toml rail --corner C --samples 0 -j 1``) on intermediate versions
that are not kept, in the order they were tried.

==================================================================  =======  =======  ===========
Version                                                             Peak     Peak     Quiet rail
                                                                    ff_hot   ff_cold  current
==================================================================  =======  =======  ===========
First cut, the amplifiers' tails switched by ENI                    1.814 V  1.835 V  2.9 mA
Shunt subtraction from the REFS side's own current                  1.826 V  1.832 V  2.2 to 2.6 mA
Tails running whether EN is high or low                             1.842 V  1.849 V  1.3 to 2.2 mA
MN without its source resistor, so that G reaches VSS in dropout    1.865 V  1.894 V  12 to 13 mA
Integrator discharged by a copy of the shunt current                1.865 V  1.894 V  1.7 to 2.1 mA
==================================================================  =======  =======  ===========

The first cut looked good only because the enable edge pulled REF about 20 mV low for the whole
run, and with the tails always on REF sat where the operating point puts it, so the set point and
the peaks rose by about 15 mV. A subtraction of half the tail current from FB's side set the
shunt's threshold by the ratio of two mirrors, which moved it by 30 mV between -40 and 85 C and
left the shunt on in steady state at ff_hot, and short thin-oxide mirrors (L 0.15 um) on VDRVI
made it worse through their drain conductance. Subtracting the REFS side's own mirrored current at
HX, with mirrors of L 0.5 um, fixed the threshold. The replica MD with its source resistor and a
degenerated MN could not pull G below about 0.45 V, which gave 92 mV of dropout at tt and 71 mV
at ss_hot. Without MN's resistor the dropout is met, but the integrator, slewed by the amplifier's
45 uA into 35 pF, left the shunt carrying 10 mA for hundreds of ns after start-up and after each
load stop. XHK, a copy of the shunt current into the integrator, ended that.

What is left is the start-up overshoot. From EN, the loop is saturated while VDRVI ramps at about
20 mV/ns, the integrator winds up, and the shunt reaches its threshold only 3 to 4 ns before the
peak. Three fixes were tried and none kept. A limit of 0.8 mA on MN (XML) does not limit the pass
current, because RMD compresses the mirror at high current. A ramp of that limit over 150 ns
after EN left the loop saturated longer, so the peak rose to 1.872 V (ff_hot) and 1.891 V
(ff_cold). A clamp of the integrator node near MN's working level, from a PMOS referenced to VB,
cost 6 to 40 mV of dropout at tt, since dropout itself needs the integrator high.

Over 30 mismatch samples at ff_cold (``signoff sim signoff/navec.toml rail --corner ff_cold
--samples 30 -j 2``) the version kept gave peaks from 0.004 to 1.977 V, because REF spreads from
0.72 to 1.57 V. The cause is the reference, not the loop (see "Local rail").

Reference under mismatch, not kept
----------------------------------

The reference kept with the linear rail spreads by 0.203 V (one standard deviation of REF over 30
samples at ff_cold), because its amplifier's offset and the mismatch of its lift resistors RXA and
RXB act on the 54 mV across R1. A redesign at commit 2edb98d removed the lift resistors (the PNP
bases and the lower ends of RA and RB sit on a common node about 0.2 V up), used 24 emitters
against one, made the mirrors 80/20 um with 90 mV of degeneration and the amplifier 80/20 um, and
took the tails' bias from a diode of their own. On its own bench it held REF to 5.95 mV (one
standard deviation) at ff_cold and 5.8 mV at ff_hot, every sample started, and the peak VDRVI over
the samples was 1.860 to 1.898 V at ff_cold and 1.845 to 1.880 V at ff_hot, so row rail_mismatch
still missed by the start-up overshoot alone (``signoff sim signoff/navec.toml rail --corner C
--samples 30 -j 2``, schematic).

It was taken back, because the stab bench, which runs the rail at VDRV 1.98 V at every corner, found
its operating point at ss_hot with REF at 1.371 V against 1.218 V on the kept reference, so VDRVI sat
at 1.943 V in dropout and the rail's loop gain never crossed 0 dB
(``signoff sim signoff/navec.toml stab --corner ss_hot --samples 0 -j 1`` on commit a8b4733). The
stab bench now fails when any of its loops has no crossing, where it used to print a margin of
180 deg. Whether the reference itself settles at 1.371 V there in a transient was not run. The
cause of that level and the reference that is now kept are in "Local rail reference and set point".
