Drain-to-source coupling in the drawn core
==========================================

What failed
-----------

On the first extracted netlist, ``signoff sim signoff/navec_core.toml core --corner tt`` on
2026-12-23 gave 17.44 dBm against 17.91 dBm on the schematic, and a drain peak of 4.09 V
against 4.88 V. The extraction put 1.33 pF between RFOUT and S2 and 0.46 pF between RFOUT and
VCAS.

Cause
-----

S2 is held near AC ground by M2's gate capacitance to the decoupled VCAS, so nearly all of the
RFOUT-to-S2 coupling adds to Cp, which the load-pull set from the schematic. Most of it comes
from the alternating source and drain strips on met1 and li of M2's 640 fingers. The rest comes
from M2's four stripes per column on met2 to met4, which faced each other over 0.4 um gaps for
63 um.

Fix
---

M2 now has two stripes per column with 1.0 um gaps, which took RFOUT-to-S2 down to 1.01 pF and
adds 1.2 mohm of met1 to each side of M2's current path. The strips themselves remain, and the
Pout of the drawn core at each corner is given in Drawn switch core, section Results. The
load-pull has not been run again with the extracted capacitance. Doing so would shorten the
MIM pair (lmim), which makes up only about 0.6 pF of Cp.
