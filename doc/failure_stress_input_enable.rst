Input gate overstress at enable
===============================

Every figure here comes from the schematic, from the stress bench and the input bench at tt
(``signoff sim signoff/navec.toml stress --corner tt`` and ``... input --corner tt``).

What failed
-----------

The stress bench failed at tt in the sequences that enable the input stage with RF running
(``en_rise`` and every EN-low pulse). The input inverter's p-channel device
(``xpa.xinput.xamp.xp``) reached a Vgs of 2.27 to 2.35 V against the 1.95 V rating of thin
oxide. In steady state the same device peaks at 1.76 V.

Cause
-----

While EN is low, the input stage holds OUT low, so the feedback resistor holds the gate node
``gin`` at 0 V DC. The termination passes the RF on, and ``gin`` swings from -0.86 to 0.86 V.
When EN rises, the header pulls the inverter's source to VDRVI within a few hundred
picoseconds, before the DC block has charged ``gin`` up to the trip point. For about 1.5 ns the
gate then swings to -0.55 V under a 1.72 V source. Every EN-low pulse ends with the same
enable, since OUT is pulled low again while EN is low.

Fix
---

The header's gate is now driven from ENB through a res_high_po of about 86 kohm, so the header
turns on over about 7 ns, after ``gin`` has charged to its operating point. The input bench's peak
gate-source voltage at enable fell from 2.29 V to 1.78 V at tt. In the stress run at tt after the
fix, ``xp`` no longer appears among the worst devices. The pull-down ``xpd`` still reached a Vgd of
2.01 V in ``en_rise``. A wider pull-down fixed that, as described in "Thin-oxide overshoot in the
driver and input stage".
