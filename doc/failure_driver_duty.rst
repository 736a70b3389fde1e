Switch duty across corners
==========================

What failed
-----------

The driver bench meets the duty window of 0.40 to 0.45 at tt only. At ss_cold the duty at M1's
gate is 0.33 and at ff_hot it is 0.46. At ss_cold the drive detector also qualifies late
(42 ns after EN against the 40 ns limit, and later than 40 ns after an RF restart).

=========  ======  ==================  ==================
Corner     duty    drvok_rise_ns (EN)  drvok_rise_rf_ns
=========  ======  ==================  ==================
tt         0.44    34.9                31.1
ss_cold    0.33    42.0                above 40
ff_hot     0.46    25.6                25.0
=========  ======  ==================  ==================

Cause
-----

The first inverter sees the AC-coupled output of the input stage, biased below its trip point by
a quarter of the replica's trip voltage. The crossing of that waveform sets the duty at s1 within
0.04 across corners. The loss comes after s1. At ss_cold (1.62 V, -40 C) the p-channel devices
are so weak that every inverter's rising output is slower than its falling one, and with edges of
80 to 110 ps against M1-on pulses of about 200 ps the short high pulses (at a, c and M1's gate)
lose more than the short low pulses gain. Block runs give, from g1 to M1's gate, a loss of 0.11 at
ss_cold, none at tt and a gain of 0.02 at ff_hot. The same slow pulses make the first inverter's
output marginal at ss_cold, so the toggle detector sees the drive a few nanoseconds later.

Tried
-----

A low-pass before the coupling capacitor, to set the duty by the rest offset against a defined
slope, made the spread worse, because its RC moves by 25% over the corners in the same direction
as the transistors. A p/n ratio near 3 in the taper and a wider first inverter recovered 0.03 at
ss_cold. A taper of 2.5 a stage lost more, because the first inverter's load grew.

Fix
---

Open. A duty that holds at every corner needs either a chain whose rising and falling delays
track, or a loop that sets the rest offset from the measured duty at DIN (a resistor-divider
average against 0.58 VDRVI) with a clamp that keeps the rest offset below trip when the drive
stops. The driver bench prints duty, edges and the detector times at every corner.
