VCAS ripple in the whole circuit
================================

Every figure here comes from the schematic, from the start-up bench
(``signoff sim signoff/navec.toml startup --corner C``) and the block bench tb/bias.sp.

What failed
-----------

With 40 MIM capacitors (73 pF) on VCAS, the block bench met the 0.2 V ripple
budget with a stand-in that moves 6.5 pC each half period, but the start-up
bench measured 0.202 V peak-to-peak at tt and 0.20 V at ff_hot and ff_cold.

Cause
-----

M2 moves more charge through its gate than the estimate of 6 to 7 pC. The
fundamental of VCAS, referred to the chip's VSS, is 0.107 V peak at tt on
about 83 pF, so M2 moves about 17.5 pC peak-to-peak each cycle, and about
20 pC at ff, where VCAS is 1.92 V and the MIM capacitors are 11% low.

Fix
---

VCAS now has 56 MIM capacitors of 30 x 30 um (102 pF) and a thick-oxide MOS
capacitor of about 35 pF under them. The divider's top leg was shortened to
keep the ramp near 145 ns at tt, and the discharge device was widened to
W = 1100 um to keep the discharge fast. The block bench's stand-in now moves
17.5 pC each half period.

================  ==============================
Corner            vcas_ripple_v, start-up bench
================  ==============================
tt                0.115 V
ss_hot, ss_cold   0.079 V, 0.078 V
ff_hot, ff_cold   0.148 V, 0.149 V
================  ==============================
