VCAS discharge too slow
=======================

Every figure here comes from the schematic, from the block bench tb/bias.sp and
the start-up bench tb/startup.sp (``signoff sim signoff/navec.toml bias --corner C`` and
``... startup --corner C``).

What failed
-----------

The first navec_bias discharged VCAS from 1.75 V to 1 V in 5.7 ns after
DRV_OK fell at tt, against a budget of 5 ns.

Cause
-----

The discharge device (nfet_g5v0d10v5, W = 150 um) starts in saturation with
1.75 V across it and sinks only about 15 mA at a gate voltage of 1.8 V, so
82 pF falls at about 0.19 V/ns. The NAND that drove it directly added about
1 ns on a 0.5 pF gate load.

Fix
---

The NAND now drives two inverters (taper about 3.5), and the final one drives
a discharge device of W = 1100 um and the divider switch. With the larger
decoupling (about 147 pF), the block bench gives 2.5 ns from ENI or DRV_OK at
tt and 3.5 ns at ss_hot and ss_cold. From the EN pin, through navec_enable,
the start-up bench gives 3.2 ns at tt and 4.5 ns at ss.
