Input stage with no gain
========================

Every figure here comes from the schematic, from the input bench at tt
(``signoff sim signoff/navec.toml input --corner tt``).

What failed
-----------

In the first cut of navec_input (inverter n 2 um, p 4.4 um, feedback resistor 2 kohm), the input
bench at tt showed the output swinging only 0.6 to 0.9 V while the gate swung from -0.1 to 1.7 V.
The gain at 1.95 GHz was about 0.17, so the driver's first inverter never toggled.

Cause
-----

The feedback resistor carries the gate signal forward to the output in phase. The gain of a
resistive-feedback inverter is -(gm - 1/Rf) over the output conductance, and with gm near 1 mS
against 1/Rf of 0.5 mS the in-phase current through the resistor cancelled most of the
inverter's own.

Fix
---

The inverter was made four times wider (n 8 um, p 18 um) and the feedback resistor raised to
about 3 kohm, so that gm is well above 1/Rf. The output now swings from 0.05 to 1.7 V at tt and
the input resistance of the stage stays at several hundred ohms. The input bench prints the gate
swing and S11 that cover this case.
