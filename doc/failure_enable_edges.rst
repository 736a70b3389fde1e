Slow enable edges
=================

Every figure here comes from the schematic, from the block bench tb/bias.sp
(``signoff sim signoff/navec.toml bias --corner C``) at each corner.

What failed
-----------

The first navec_enable drove ENB straight from its input inverter
(p 10 um, n 5 um), so into about 1 pF of enable gates ENB rose in 6.7 ns and
fell in 3.9 ns (10 to 90%) at tt. ENI, one stage later, took 2.3 ns.

Cause
-----

The input inverter is kept small so that EN stays a light load with a trip
point near VDRV/2, and a thick-oxide p device of 10 um is about 1.5 kohm.

Fix
---

The input inverter now drives ENI through a stage of p 80 um and n 30 um, and
ENB is driven from ENI by a second stage of the same size. Into 1 pF each,
the 10 to 90% edges are 0.55 to 1.6 ns over the corners. The EN trip point is
0.71 V (ss_cold) to 0.94 V (ff_hot), and the pull-down draws 0.4 to 1.8 uA
from a high EN pin.
