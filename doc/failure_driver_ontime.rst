M1 on-time after a stopped input
================================

Every figure here comes from the schematic, from a scratch deck that was not kept in the project.
It runs the whole circuit on the board network at tt, lets the biases settle for 380 ns, and then
stops the RF (100 ps ramp, 3 ns gap) at eight phases of its cycle, 300 ns apart.

What failed
-----------

With the driver as it was before the on-time cut, stops late in the cycle stretched the last M1
pulse and rang the drain over M2's rating (run on 2026-12-23).

======  ==================  ===================  ================
Phase   Longest M1 pulse    Drain peak (V)       M2 peak Vgd (V)
======  ==================  ===================  ================
0.10    232 ps              4.65                 3.08
0.60    233 ps              4.65                 3.10
0.725   305 ps              5.76                 4.30
0.85    426 ps              7.40                 6.08
0.975   286 ps              5.47                 3.99
======  ==================  ===================  ================

The normal pulse is 232 ps. The phases not listed behave like 0.10.

Cause
-----

The coupling capacitor holds g1 above the first inverter's trip for a few hundred ps after the input
stops, so M1 stays on, the feed current builds, and DRV_OK falls about 1.8 ns later, too late.

Fix
---

The driver now ends every M1 pulse at the trimmed on-time (see "Switch duty across corners"), so a
stopped input cannot hold M1 on longer than a normal pulse. The same deck has not yet been run on the
new driver at tt, ss_cold and ff_hot, so the fix is not yet shown.
