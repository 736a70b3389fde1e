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
