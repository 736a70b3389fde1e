Local rail reference and set point
==================================

The mismatch-held reference of commit 2edb98d (common base lift, 24 emitters, 80/20 um mirrors and
amplifier) was brought back into navec_rail and failed in several ways before the version that is
kept. Unless a run is named, each figure here comes from a transient or AC run of ngspice outside
signoff, on the schematic, with a copy of the header that signoff writes for the corner (VDRV
through 0.2 ohm, 600 ohm of load, navec_decap) and on a working copy that is not kept.

Start-up that never releases at ss with VDRV at 1.98 V
-------------------------------------------------------

The stab bench found REF at 1.371 V at ss_hot with VDRV at 1.98 V. A transient from a 5 us VDRV
ramp at ss, 85 C and 1.98 V gives the same level: REF 1.63 V at 10 us and 1.40 V at 60 us, with
VDRVI at 1.973 V. It is a real state, not a false operating point. The start-up's release device
XSN took its gate from EA, which sits at only 0.76 V when hot, close to XSN's own threshold, so SX
stayed between 0.1 and 1 V and XSS kept pulling PG down against the amplifier.

Overshoot on a VDRV ramp
------------------------

On a 1 us ramp at ff_cold, REF rose to 1.71 V about 2.4 us after the ramp and rang for some 20 us,
and VDRVI sat at 1.974 V from 3 to 6 us. Two causes add up.

- The reference loop, broken at PG (double injection), crossed 0 dB at 270 kHz with 23 deg of
  margin, so it rang.
- The start-up pulled PG to 0.22 V (0.61 V in steady state) before EA, which charges the 80/20 um
  amplifier gate from the mirror's few uA, reached XSN's threshold.

A 120 by 120 um MIM capacitor from PG to VDRV (in place of 20 by 20 um) gave 71 deg of margin at
75 kHz, but the start-up still pulled PG to 0.41 V and REF still reached 1.63 V.

Release from a copy of the reference current
--------------------------------------------

XSN driven by PN (the diode of a copy of the reference current) released too early. With XSP at
L 20 um the start-up let go at about 2% of the nominal current, where the amplifier's inputs are
below its range, and on a 100 us ramp REF reached only 0.20 V by 105 us (``signoff sim
signoff/navec.toml rail_ramp --corner ff_cold --samples 0 -j 1``, working copy). With XSP at L 2 um
it never let go, and REF settled at 1.77 V.

A soft start that loads REF
---------------------------

The first soft start put a 580 square res_high_po_0p35 and a 100 by 100 um MIM capacitor after REF,
with XSN driven by REF. While the capacitor charged it drew current from the 0.5 Mohm ladder, REF
fell back below XSN's threshold, the start-up engaged again (SX back at 1.6 V at 8 us), and VDRVI
reached only 1.63 V 60 us after a 1 us ramp.

Fix
---

XSN (W 8 um) now takes its gate from REF, which sits at 1.22 V at every corner, well above its
threshold, and has no capacitance of its own, so the start-up lets go as soon as the reference
current flows. The set point and the shunt's threshold pass through identical 3500 square and 42 by
42 um filters (REFF and REFSF), six times the ladder's resistance, so they rise over tens of us
without loading REF. PG keeps the 120 by 120 um capacitor. REF still overshoots to 1.46 V after a
fast ramp, but REFF does not follow, and VDRVI rises without overshoot (see "Local rail").

A fixed set point and the slow integrator
-----------------------------------------

With the rail kept on while EN is low and a fixed set point near 1.776 V (XRD1 L 28.7 um), the rail
bench gave a drop of 98.9 mV at tt (``signoff sim signoff/navec.toml rail --corner tt --samples 0
-j 1``, working copy), against 50 mV. At VDRV 1.8 V the rail then regulates instead of sitting in
dropout, and after the RF starts the integrator must raise OUT1 by about 0.47 V. The error
amplifier's degeneration (two 3 square resistors) lets only about 15 uA of a 91 mV error reach the
36 pF integrator, so VDRVI was still at 1.70 V 300 ns later. Three changes were tried on working
copies and none was kept.

=============================================  =================  ===========================
Change                                         VDRVI at 650 ns,   Least rail margin at tt,
                                               tt                 VDRV 1.98 V
=============================================  =================  ===========================
None                                           1.698 V            52.1 deg
Degeneration halved                            1.714 V            47.7 deg
Integrator capacitance halved                  1.720 V            35.4 deg
MN four times wider                            1.723 V            48.2 deg
=============================================  =================  ===========================

The fix is XRX, a resistor from VDRV into FB, which lowers the set point as VDRV rises, from about
1.82 V at VDRV 1.8 V to 1.74 V at 1.98 V. The rail then sits in dropout at 1.8 V, as it did before,
and row rail_dropout is met at tt with 34.8 mV. A version that reached 1.76 V at 1.98 V (commit
b86753f) peaked at 1.829 V at ff_hot and 1.831 V at ff_cold on the rail bench, too close to 1.84 V
for the reference's spread, so the set point was lowered by another 20 mV. A version with a shunt
replica half as wide and its threshold at 0.35% did not lower that peak (1.828 and 1.831 V) and
raised the rail's current with EN low at ff_hot to 3.2 mA, so it was not kept.
