Gate edges, attempt 9, with the last stage tripled and its taper
================================================================

Attempt 8 (see "Gate edges, attempt 8, with the last stage doubled") took the rise at
ss_cold from 116.7 to 75.8 ps with XPL doubled, and its settling time constant scaled with XPL's
width less the stage's larger drain and the longer G1 strip. On that trend the rise reaches 60 ps near
three times the present XPL. This attempt drew that stage and, to keep every pulse through the chain,
scaled each stage from the gate at node b onwards by about the same taper as on commit 7c471a5.

What was changed
----------------

M1, M2, the MIM pair and the driver's first inverter kept their sizes. Every device is L = 0.15 um.

==========  =====================  =====================  ===========================
Device      Before                 After                  Drawn as
==========  =====================  =====================  ===========================
XPL         760 um, nf 76          2280 um, nf 228        6 columns of 38 fingers
XNL         260 um, nf 26          520 um, nf 52          4 columns of 13 fingers
XP4         200 um, nf 28          560 um, nf 80          schematic
XN4         90 um, nf 12           252 um, nf 36          schematic
XP3         126 um, nf 18          350 um, nf 50          schematic
XN3         20 um, nf 4            56 um, nf 8            schematic
XP2A, XP2B  30 um, nf 4            84 um, nf 12           schematic
XN2A, XN2B  16 um, nf 4            44 um, nf 8            schematic
XP1         18 um, nf 2            36 um, nf 4            schematic
XN1         3 um, nf 1             3 um, nf 1             schematic
XPLR        19 um, nf 2            57 um, nf 6            schematic, 1/40 of XPL
XNLR        6.5 um, nf 1           13 um, nf 2            schematic, 1/40 of XNL
==========  =====================  =====================  ===========================

The layout change is that of attempt 8, with the switch array placed after the six XPL columns. The
core grew to 227.8 x 131.7 um, and G1's extracted capacitance to VDRVI to 516 fF (172 fF before). DRC
was not run.

How it was run
--------------

The attempt was a scratch copy of commit 7c471a5 of branch edges, rebuilt with ``make extracted`` and
run with
``OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 signoff sim signoff/navec.toml pa --corner ss_cold --samples 0 -j 1 --out build/edges_9_ss_cold``
(extracted core, every other block a schematic). No other corner or bench was run.

=================  ==================  ==========================
Figure (ss_cold)   Commit 7c471a5      Attempt 9
=================  ==================  ==========================
Rise at G1         116.7 ps            58.8 ps (pulses that fire)
Fall at G1         91.6 ps             59.9 ps (pulses that fire)
Duty               0.436               not printed
Pout               16.70 dBm           11.88 dBm
PAE                32.91%              6.05%
H2                 -43.30 dBc          -27.41 dBc
pdc                123.0 mW            150.2 mW
idrv               23.20 mA            20.78 mA
vtrim              1.048 V             0.475 V
Drain peak         3.90 V              5.39 V
=================  ==================  ==========================

Result
------

Each pulse that reaches G1 has a rise of at most 58.8 ps and a fall of at most 59.9 ps, so a last
stage of 2280/520 um can carry both edges within 60 ps at ss_cold. The circuit does not switch
properly with it, however. G1 pulsed in 8 of the 20 periods of the bench's window, with pulses of
about 0.6 of a period and missed periods between them, so the bench printed no duty or edges (5 rising
crossings in the last nine periods, against 9) and H2 missed its -30 dBc limit. The edge figures were
read from the bench's ``pa.txt`` with the edge function of ``tb/pa_post.py``, as in attempt 8.

Cause
-----

A second run of the same copy at ss_cold, with the bench's saves extended to nodes s1, a, b, c, DIN,
DRV_OK, okg and lim (``--out build/probe_9_ss_cold``, same figures as above), shows where the cycles
are lost. DRV_OK and okg stay high and lim stays at VSS, so the on-time cut never fired and the trim
had no hold on the pulse. Node a, loaded by XP2A and XN2A at 2.8 times their former width, no longer
reaches VDRVI. XP1 (36 um) lifts it during s1's short low time to only 1.2 to 1.45 V, and XN1 (3 um)
lets it fall over about 300 ps. In a cycle where a peaks at 1.22 V, b falls only to 0.50 V through the
two series 44 um devices, c rises to 0.44 V and DIN does not move. In a cycle where a peaks at
1.30 V, b reaches 0.25 V and the pulse passes, with a width set by a's slow fall, not by the cut. The
last stage is therefore fast enough, and the loss is at the front of the driver, where the gate at b
was scaled without the stage that drives it. The idrv and pdc figures reflect the lost cycles and do
not show the cost of the stage at tt.
