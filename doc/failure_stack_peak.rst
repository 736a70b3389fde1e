Switch peak current in the stack bench
======================================

Every figure here comes from the schematic, from ``signoff sim signoff/navec.toml stack --corner C``
on 2026-12-23, before and after the change below.

What failed
-----------

The stack bench met its rows at every corner but ff_cold, where its operating point failed. The
figures it met them with were not the ones the rows are about.

- The peak current was the largest current into RFOUT over ten periods. That current also charges Cp
  in the off phase and peaks there, with the drain at 3.6 V at tt. It is not the switch's current.
- M2's saturation current was read with the drain at 3 V. DIBL and channel-length modulation add
  about a quarter to it there. In the Class-E waveform the switch's peak flows with the drain at 0.16
  to 0.36 V.
- M1's drop came from an instance whose drain current was forced by a current source. Newton cannot
  settle that node at ff_cold, so ngspice fell back to a transient operating point at every corner
  and failed at ff_cold.

Fix
---

The switch current is now sensed at the core's VSS pin while G1 is high, where the drain is low and
Cp carries almost nothing. The saturation current is read at the knee of a drain sweep of the switched-on
stack, where its conductance has fallen to a tenth of the on-conductance. M1's drop is read from the
same sweep at the peak current, so the current-forced instance is gone. Nodesets start the leaky S2
nodes of the switched-off instances near their answer. No analysis falls back to a transient
operating point at any corner now.

=========  ==========  =============  ========  ==========  ===========
Corner     Peak (mA)   Drain there    Knee (V)  isat/peak   M1 drop (V)
=========  ==========  =============  ========  ==========  ===========
tt         251         0.23           0.79      1.45        0.115
ss_hot     214         0.36           0.71      1.00        0.142
ss_cold    208         0.24           0.55      1.18        0.094
ff_hot     266         0.24           1.02      1.73        0.135
ff_cold    292         0.16           0.80      2.18        0.070
=========  ==========  =============  ========  ==========  ===========

The old bench gave 214 mA, 1.36 and 0.127 V at ss_hot. At ss_hot the switch now meets its peak right at
M2's knee, which is where the slow corner's output power goes. Rows stack_isat and stack_drop are
listed in signoff/pending until the switch is resized.
