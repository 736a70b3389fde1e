Drain ringing when EN falls
===========================

Every figure here comes from the schematic. The table is from the stress bench at tt
(``signoff sim signoff/navec.toml stress --corner tt``) while the blocks were still first cuts. The
waveform figures are from a one-off transient of the pa bench's circuit with EN falling at 330 ns,
whose deck was not kept in the project.

What failed
-----------

The stress bench failed at tt with the first cuts of every block in place. In every EN-low
sequence, M2 (``xpa.xcore.xm2``) reached a Vgd of 6.1 to 6.3 V against its 5.5 V rating, and
the upper Cp capacitor (``xpa.xcore.xcp1``) came within 0.1 V of its 5.0 V rating. An RF gap
also stops the switch, but it left M2 0.7 V of margin.

=================  ===================  ==================
Sequence           M2 peak Vgd (V)      XCP1 peak (V)
=================  ===================  ==================
steady             2.92                 3.25
rf_gap_30ns        4.76                 4.19
rf_gap_3ns         4.84                 4.21
en_low_100ns       6.24                 4.94
en_low_30ns        6.20                 4.91
en_low_10ns        6.24                 4.94
en_low_3ns         6.12                 4.87
en_low_1ns         6.28                 4.95
=================  ===================  ==================

Cause
-----

A separate run of the same circuit (EN low after 330 ns of steady operation) shows why. The
input stage's footer was switched straight from ENI, so the stage stopped within a few hundred
picoseconds of EN falling, while the driver's gating still waited for DRV_OK to fall through
ENB. In that gap the stage's output sat at a level that kept M1 on for longer than a normal
on-phase. The feed inductor's current rose to 298 mA against 230 mA in steady state, and when M1
finally turned off that current rang the drain up to 5.6 V in this run and to 7.5 V at other
phases of EN.

Fix
---

The input stage now keeps running for about 3 ns after ENI falls: its footer's gate is driven
through a res_high_po of about 86 kohm, and its output pull-down follows the slow header gate. The
driver's gating therefore stops M1 first, which can only shorten the last on-phase. In the same
run the drain then peaks at 4.58 V with a Vgd of 3.0 V. In the stress run at tt after the fix, M2
is no longer the worst device of any EN-low sequence. The thin-oxide devices of the driver that
then led are treated in "Thin-oxide overshoot in the driver and input stage".
