Supply droop read against the wrong ground
==========================================

Every figure here comes from the schematic, from the start-up bench
(``signoff sim signoff/navec.toml startup --corner C``).

What failed
-----------

The first start-up run reported an 8.6% droop of the chip's VDRV at tt, over
the 5% budget for VDRVI.

Cause
-----

The bench read VDRV against the simulator's ground. The drain current returns
through the 0.1 nH ground bondwire, so the chip's VSS moves by about 0.14 V
at f0, and that movement appeared as supply ripple. Between VDRV and the
chip's VSS the ripple was only about 16 mV.

Fix
---

The start-up bench refers every node (VCAS, the rest-off bias, the input
gate, VDRV, EN and DRV_OK) to the chip's VSS. The droop is now 2.5 to 3.1%
over the corners. The VCAS ripple read this way is larger than against the
simulator's ground, because the MIM capacitors return to VSS.
