Thin-oxide overshoot in the on-time cut
=======================================

The figures under "What failed" come from the stress bench in ``signoff run signoff/navec.toml`` in a
fresh clone of commit 64a7f99 on 2026-12-23, on the schematic driver and the drawn core's merged
netlist. That run was stopped after its stress runs, and the margins were read from the peaks that
they logged. Every later figure comes from ``signoff sim signoff/navec.toml BENCH --corner C`` on the
schematic driver and the drawn core's merged netlist, or from copies of the stress bench's own decks
that were run by hand with extra probes and were not kept in the project (called scratch decks below).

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
by the cut, plus gate edges that kick small driven nodes.

- okg's pull-up stacks XPG (okb) at the rail and XPGL (lim) at okg. When DRV_OK falls with lim
  high, og is cut off at VDRVI and the rising edge of okb lifts it through XPG's overlap.
- okg now falls in every cycle when the cut ends the pulse. XN2B then turns off with n2 floating
  under b, and its hold device XN2K is gated by okb, which stays low while the driver runs.
- a's rising edge kicks d1 through the overlap of XPD1 and XND1, 8 um each against about 20 fF on
  d1, by 0.11 V above VDRVI. d1's fast rise at the end of each pulse lifts lim by 0.09 V in the same
  way, and s1's rising edge lifts a through XP1, which is 18 um against XN1's 4 um.
- The nodes behind an enable switch (xhh, yc, rhd and the divider's footer node rf) are kicked by
  ENB or ENI while the switch is off, by 0.14 to 0.21 V.

Note that the chip ground moves by about 0.18 V against the board at the RF rate, and VDRV moves
with it, so every excursion here is taken against the chip's own VSS and VDRV. VDRV minus VSS
itself peaks at 1.842 V at tt while the driver runs (scratch deck of the stress bench's enable
run, tt).

Fix
---

- A 1 um hold device XN2L on n2, gated by lim, holds n2 whenever the cut is active, and a 50 fF MIM
  on n2 takes the charge of XN2A and XN2B turning off together.
- A 0.2 pF MIM and a res_high_po bleed tie og to VDRVI.
- XPD1 and XND1 are 4 um instead of 8 um, with a 20 fF MIM on d1, and a 35 fF MIM on a.
- MIMs of about 0.1 pF tie xhh, yc and rhd to VDRVI, and 50 fF holds rf to VSS.

The duty trim keeps the duty in its window with these loads (see "Switch duty across corners").

Tried
-----

With 0.2 pF on n2 instead of 50 fF, the stress margin was +0.020 V at tt (worst ``xdriver.xng`` Vgd
1.930 V, rf_stop_59), +0.149 V at ss_cold (worst ``xinput.xamp.xp`` Vgs 1.801 V, rf_stop_09) and
-0.168 V at ff_cold (worst ``xdriver.xn3`` Vgs 2.118 V, en_low_1ns, with VDRV at 1.98 V). But M2's
margin at ss_cold fell from 1.94 V to 1.06 V (rf_stop_72). When the input stops with a high, the cut
raises b through XP2B alone while XN2A is still on, so b must also charge n2 against XN2L. The M1
pulse at that stop grew from 289 to 364 ps against a normal 197 to 236 ps (scratch deck of the
enable run at ss_cold, stop phase 0.72). With 50 fF it is 325 ps and M2's Vgd peaks at 4.01 V, and
without XN2L and the MIM it is 295 ps, but n2 then falls 0.32 V below VSS at tt.

Note that the stop pulse already outlasted a normal one by about 55 ps at ss_cold before these
changes (289 ps), so R1 is not met at ss_cold. b must rise faster when the cut acts with a high,
which is open.

Results
-------

The tt and ss_cold figures come from the driver as committed. The ff_cold figures and the driver
figures in "Switch duty across corners" were taken with 0.2 pF on n2, one step earlier.

=========  ==========  ===================================  ============  ==============
Corner     margin_v    Worst device                         Sequence      m2_restart (V)
=========  ==========  ===================================  ============  ==============
tt         +0.021      ``xdriver.xng`` Vgd 1.929 V           rf_stop_59    1.805
ss_cold    +0.148      ``xinput.xamp.xp`` Vgs 1.802 V        rf_stop_09    1.491
ff_cold    -0.168      ``xdriver.xn3`` Vgs 2.118 V           en_low_1ns    2.522
=========  ==========  ===================================  ============  ==============

At ff_cold the worst driver node is b, 0.14 V above VDRV at 1.98 V. In the scratch decks at tt, a,
b, c, DIN, okg and lim still rise 60 to 90 mV above VDRV on their own gate edges, so a driver node
within 50 mV of VDRVI at ff is not yet met. At tt the margin cannot exceed about 0.11 V, since VDRV
minus VSS alone peaks at 1.842 V.

With the committed driver, ``signoff sim signoff/navec.toml pa --corner ss_hot --samples 0`` gives
Pout 16.66 dBm, PAE 32.5%, H2 -42.9 dBc and 123.2 mW. Row stress stays in signoff/pending for ff_hot
and ff_cold until navec_rail exists. M2's margin at ss_cold (1.49 V, rf_stop_72) stays below the
1.94 V it had before these changes, until b rises faster when the cut acts.
