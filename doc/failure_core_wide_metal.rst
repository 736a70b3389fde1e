Wide-metal spacing in the drawn core
====================================

What failed
-----------

The first GDS from layout/navec_core.py gave 736 errors of m1.3ab and 16 of m3.3cd in the
kit's KLayout deck (a scratch run of the deck on the script's output, not kept). The gate bars
between columns, 3 to 7 um wide on met1 to met3, stood 0.17 um from the source and drain strips on met1
and 0.33 um from the collection stripes on met3.

Cause
-----

Metal wider than 3 um needs 0.28 um to met1 and 0.4 um to met3 neighbours, more than the
least spacing that the script was written to.

Fix
---

The script now keeps the gate metal 0.19 um (met1) and 0.25 um (met2, met3) from the diffusion
edge, and starts the met1 strips 0.1 um inside it, which gives 0.29 um on met1 and 0.45 um on
met3. The same run then passed.
