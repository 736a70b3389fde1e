Thin-oxide overshoot in the on-time cut
=======================================

Every figure here comes from the stress bench in ``signoff run signoff/navec.toml`` in a fresh clone
of commit 64a7f99 on 2026-12-23, on the schematic driver and the drawn core's merged netlist. That run
was stopped after its stress runs, and the margins were read from the peaks that they logged.

What failed
-----------

The on-time cut removed the stretched M1 pulse of R1, and M2 now keeps at least 1.91 V of margin
over every stop. The stress row still misses at tt, by 110 mV, in nodes that the cut added.

=========  ==========  ===============================  ===============
Corner     margin_v    Worst device                     Sequence
=========  ==========  ===============================  ===============
tt         -0.110      ``xdriver.xpgl`` Vds 2.06 V       en_low_3ns
ss_hot     +0.127      ``xdriver.xn2a`` Vds 1.82 V       rf_stop_46
ss_cold    +0.071      ``xdriver.xn2a`` Vds 1.88 V       rf_stop_46
ff_hot     -0.186      ``xdriver.xn1`` Vds 2.14 V        rf_gap_10ns
ff_cold    -0.272      ``xdriver.xpgl`` Vds 2.22 V       en_low_3ns
=========  ==========  ===============================  ===============

In a stress run at tt on the schematic core, ``xdriver.xnd4`` also reached a Vgs of 1.96 V when EN
fell. The ff figures include thin oxide on VDRV at 1.98 V, which waits for navec_rail.

Cause
-----

These are the floating nodes of "Thin-oxide overshoot in the driver and input stage" again, made
by the cut.

- okg's pull-up stacks XPG (okb) at the rail and XPGL (lim) at okg. When DRV_OK falls, XPG turns off
  and leaves og floating, while the input stage still runs for about 3 ns and a keeps toggling.
  Each time lim rises, XPGL turns off and pushes its channel charge into og, above VDRVI.
- okg now falls in every cycle when the cut ends the pulse. XN2B then turns off with n2 floating
  under b, and its hold device XN2K is gated by okb, which stays low while the driver runs.

Fix
---

Open. A 1 um hold device on n2 gated by lim, beside XN2K, holds n2 whenever the cut is active. The
pull-up of okg needs og tied to VDRVI while DRV_OK is low (a small MIM to VDRVI with a res_high_po
bleed, as k1 and k2 have in the DRV_OK pull-up). Neither has been run yet. Row stress stays in
signoff/pending.
