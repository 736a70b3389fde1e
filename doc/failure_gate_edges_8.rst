Gate edges, attempt 8, with the last stage doubled
==================================================

On the 2160 um core, G1 is loaded by M1's 2160 um of gate, about 1.1 pF of extracted wiring and the
drains of the last stage (XPL 760 um, XNL 260 um). In the baseline waveform at ss_cold, G1 covers the
first half of its rise in about 35 ps and then settles towards VDRVI with a time constant near 48 ps,
which is XPL's on-resistance (about 8 ohm) against that load. VDRVI over VSS stays within 1 mV through
the edge, so the slow top is set by the stage and not by the rail. This attempt doubled XPL to halve
that time constant, widened XNL by half for the fall, and scaled the two taper stages that drive DIN.

What was changed
----------------

M1, M2 and the MIM pair kept their sizes. Every device is L = 0.15 um.

==========  =====================  =====================  ===========================
Device      Before                 After                  Drawn as
==========  =====================  =====================  ===========================
XPL         760 um, nf 76          1520 um, nf 152        4 columns of 38 fingers
XNL         260 um, nf 26          390 um, nf 39          3 columns of 13 fingers
XP3         126 um, nf 18          182 um, nf 26          schematic
XN3         20 um, nf 4            30 um, nf 6            schematic
XP4         200 um, nf 28          400 um, nf 56          schematic
XN4         90 um, nf 12           180 um, nf 24          schematic
XPLR        19 um, nf 2            38 um, nf 4            schematic, 1/40 of XPL
XNLR        6.5 um, nf 1           9.75 um, nf 1          schematic, 1/40 of XNL
==========  =====================  =====================  ===========================

In layout/navec_core.py the DEVICES entries of XPL and XNL took the new widths, fingers and columns,
and the switch array starts 1 um to the right of the wider of the two driver banks
(``x_array = x_driver + max(columns of XNL, XPL) * PITCH + 1.0``), so that G1's met4 strip runs
across every driver column into M1's left gate bar. Each column keeps the 38 fingers of the present
XPL, whose columns pass the latch-up rule with the well ties above and below. The core grew from
175.8 x 131.7 um to 201.8 x 131.7 um. G1's extracted capacitance to other nets rose from 1115 fF to
1353 fF, most of it to VDRVI (172 to 344 fF). DRC was not run.

How it was run
--------------

The attempt was a scratch copy of commit 7c471a5 of branch edges. The merged netlist was rebuilt with
``make extracted`` and the bench run with
``OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 signoff sim signoff/navec.toml pa --corner ss_cold --samples 0 -j 1 --out build/edges_8_ss_cold``
(extracted core with its capacitance and wire resistance, every other block a schematic). The
baseline column is the same command on commit 7c471a5 itself. No other corner or bench was run.

=================  ==================  ==========================
Figure (ss_cold)   Commit 7c471a5      Attempt 8
=================  ==================  ==========================
Rise at G1         116.7 ps            75.8 ps (pulses that fire)
Fall at G1         91.6 ps             67.8 ps (pulses that fire)
Duty               0.436               not printed
Pout               16.70 dBm           13.63 dBm
PAE                32.91%              15.40%
H2                 -43.30 dBc          -37.36 dBc
pdc                123.0 mW            108.8 mW
idrv               23.20 mA            22.53 mA
vtrim              1.048 V             0.304 V
=================  ==================  ==========================

Result
------

Both edges miss, and the switch loses cycles. M1's gate pulsed in 12 of the 20 periods of the
bench's window, so the bench printed no duty and no edges (6 rising crossings in the last nine
periods, against 9) and rows duty, duty_trim_room, gate_rise and gate_fall were not measured. The
edge figures above were read from the bench's ``pa.txt`` with the edge function of
``tb/pa_post.py`` over the 20-period window, on the pulses that fired.

Cause
-----

With XPL doubled, the settling time constant fell from about 48 to about 28 ps, and the rise from
116.7 to 75.8 ps. The stage's larger drain and the longer G1 strip (238 fF more of extracted
capacitance) add to the load, so the gain is less than the width. Scaled this way, the rise would
reach 60 ps with XPL near three times its present width. The lost cycles come from the chain ahead
of DIN. XP3 and XN3 grew by half, but the gate that drives them (XP2A, XP2B, XN2A and XN2B) kept its
size, so node b falls through two series 16 um devices into half as much again of gate. The trim
fell from 1.05 to 0.30 V, towards the longest on-time, and still did not bring every pulse through.
Nodes b and c were not probed in this attempt, so this is read from the sizes and the pattern of the
pulses. The pdc figure is low because cycles were lost, and it says nothing about the cost of the
stage at tt.
