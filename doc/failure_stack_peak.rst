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

The VSS pin also carries the last stage
---------------------------------------

Since the core was drawn, the last driver stage sits inside navec_core, so the core's VSS pin carries
XNL's current as well as M1's. While G1 is still above 90% at the start of each fall, XNL already
drains the part of G1's charge that is held against VDRVI and S2 (XPL's drain junction and 0.32 pF
of wiring on the first core, 0.46 pF with XPL at 1280 um), together with the stage's shoot-through
current. The bench counts that current
as the switch's peak. Its DIN pulse is also fixed, so the duty at G1 follows the skew of the last
stage and not the duty trim, which holds the whole circuit at 0.41 to 0.45.

The table compares the bench's peak with the current into the drain pin (Vsense) over the same
samples with G1 high. During the on phase the drain sits near 0.2 V, so Cp carries almost nothing
and the drain current is M1's own. The figures come from a scratch copy of the stack bench, not kept
in the project, on commit bb316bf (first core) and on commit adf5aaf (XPL 1280 um, XNL 360 um).
The drop and isat_ratio columns are read at the drain-pin peak from the bench's own drain sweep.

=========  ===========  ==========  ==========  ===========  ==========
Corner     Core         G1 duty     VSS pin     Drain pin    Drop, isat
=========  ===========  ==========  ==========  ===========  ==========
tt         first        0.41        213 mA      167 mA       0.074 V, 2.18
ss_hot     first        0.41        173 mA      150 mA       0.096 V, 1.42
ss_cold    first        0.37        173 mA      142 mA       0.064 V, 1.71
ff_hot     first        0.43        240 mA      184 mA       0.101 V, 2.41
ff_cold    first        0.39        260 mA      179 mA       0.050 V, 3.39
tt         adf5aaf      0.46        256 mA      187 mA       0.084 V, 1.95
ss_hot     adf5aaf      0.49        214 mA      175 mA       0.114 V, 1.22
ss_cold    adf5aaf      0.39        209 mA      151 mA       0.068 V, 1.62
ff_hot     adf5aaf      0.50        294 mA      213 mA       0.118 V, 2.08
ff_cold    adf5aaf      0.42        306 mA      192 mA       0.054 V, 3.16
=========  ===========  ==========  ==========  ===========  ==========

The G1 duty is read over one period near 20 ns. On the first core, 23 to 81 mA of the bench's peak
is the last stage's, and read at the drain pin, M1 meets stack_isat at every corner and misses
stack_drop only at ff_hot (0.101 V). With the faster stage the last stage's share grows to 39 to
114 mA, and the longer pulse at G1 (0.49 at ss_hot against 0.441 in the driver bench) raises M1's own
peak as well. The stack bench now judges the switch alone. It takes the peak at the drain pin while G1 is high, and
before that it trims DIN's low time over four transients until G1 is high for 0.43 of the period, the
design point that its comment had always named. It prints the duty that it reached (g1_duty) and
fails when that is more than 0.01 from 0.43. The figures below come from ``signoff sim
signoff/navec.toml stack --corner C --samples 0 -j 1`` on the first drawn core and driver (commit
202ad50 with this bench), extracted core. Rows stack_isat and stack_drop are met at every corner,
with only 0.2 mV of margin for the drop at ss_hot.

=========  ==========  ==========  ===========  ==========
Corner     G1 duty     Peak        M1 drop      isat_ratio
=========  ==========  ==========  ===========  ==========
tt         0.430       174 mA      0.078 V      2.09
ss_hot     0.430       155 mA      0.0998 V     1.37
ss_cold    0.421       158 mA      0.071 V      1.54
ff_hot     0.430       183 mA      0.098 V      2.45
ff_cold    0.430       193 mA      0.053 V      3.16
=========  ==========  ==========  ===========  ==========

The whole circuit's duty at ss_hot is 0.441 (driver bench), above the bench's 0.43, so M1's drop there
at the whole circuit's own duty may be a little above 0.1 V. That case is not covered by a row.

Duty search at ss_cold
----------------------

With M1 at 2160 um and the last stage at 760/260 um, the stack bench failed at ss_cold on commit
15b947a. G1's duty moved about four times as fast as DIN's low time there, because the slow last
stage only just reaches its rail at the short pulses, so the search's unit-slope step swung between
0.27 and 0.60 and never settled. The search now steps by the secant of its last two runs after the
first, over six transients, and reaches 0.430 at ss_cold in four. The figures below come from
``signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1`` on commit 15b947a with this
search (extracted core with its series resistances).

=========  ===========  ==========
Corner     M1 drop      isat_ratio
=========  ===========  ==========
tt         0.0636 V     2.62
ss_hot     0.0557 V     2.35
ss_cold    0.0537 V     2.08
=========  ===========  ==========

At ff_hot and ff_cold the first search settled before the change (0.0869 V and 0.0587 V, isat_ratio
2.79 and 3.27).
