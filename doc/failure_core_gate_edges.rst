Gate edges on the drawn core
============================

What failed
-----------

On the first drawn core, the driver bench gave a 10-90% rise at G1 of 91.4 ps and a fall of
62.1 ps at ss_cold, against 60 ps for rows gate_rise and gate_fall
(``signoff sim signoff/navec.toml driver --corner ss_cold``, extracted core).

Cause
-----

G1 carried 0.88 pF of wiring against the 60 fF that the schematic had assumed, on top of M1's
gate. Most of that wiring is the fringe between the poly fingers and the source and drain strips
of M1, XPL and XNL, which the layout cannot route away. M1's gate plates over the substrate and
its three-contact poly bars added the rest. The last stage (640/280 um) had been sized for the
schematic's load.

Fix
---

M1's gate plates became narrow strips over single-contact poly bars, with 4.0 um buses to hold
its gate resistance at 656 mohm (budget 700 mohm). That took 44 fF off G1 and moved the edges to
90.6 ps and 61.6 ps at ss_cold, so the fix is in the sizes. The last stage is now 1360/480 um,
and XN3, XP4 and XN4 of the driver grew to 35, 301 and 157.5 um to keep the taper. All figures
below come from ``signoff sim signoff/navec.toml BENCH --corner C --samples 0`` on the extracted
core.

=============================================  ============  ==========  ===============  ==============
Sizes (XPL/XNL, M1)                            Rise ss_cold  Fall        Duty             pdc at tt
=============================================  ============  ==========  ===============  ==============
640/280 um, M1 1800 um (first drawn core)      91.4 ps       62.1 ps     0.407 ss_cold    148.4 mW
1920/480 um, M1 2520 um                        59.0 ps       56.7 ps     0.423 ss_cold    199.2 mW
1280/360 um, M1 1800 um                        57.8 ps       56.3 ps     0.465 ss_hot     168.4 mW
1360/480 um, M1 1800 um (kept)                 58.2 ps       51.5 ps     0.447 ss_hot     167.0 mW
=============================================  ============  ==========  ===============  ==============

The larger M1 was tried to hold M1's drop at the switch's peak within 0.1 V at ff_hot. It met the
edges but took the DC power at tt 29 mW over its 170 mW limit, so M1 stays at 1800 um. With a
360 um XNL, G1's fall ended M1's on-time late and the duty reached 0.465 at ss_hot, which the
480 um XNL brings back to 0.447.

Open
----

The faster edges raised the switch's peak current in the stack bench, whose DIN pulse is fixed.
With the 1280/360 um stage, G1 was high for 0.49 of the period there at ss_hot, against 0.447 in
the driver bench, and M1's own current peaked at 212 mA against 173 mA before. The rows
stack_isat and stack_drop now miss by more than before
(``signoff sim signoff/navec.toml stack --corner C``, extracted core, kept sizes).

=========  ==========  ===========  ===========  ==========
Corner     Peak        isat_ratio   m1_drop_v    coss_frac
=========  ==========  ===========  ===========  ==========
tt         267 mA      1.36         0.124 V      0.869
ss_hot     222 mA      0.96         0.150 V      0.855
ss_cold    222 mA      1.10         0.104 V      0.854
ff_hot     308 mA      1.45         0.174 V      0.884
ff_cold    325 mA      1.88         0.092 V      0.883
=========  ==========  ===========  ===========  ==========

The rise at ss_cold keeps 1.8 ps of margin, the duty at ss_hot 0.003 and pdc at tt 3 mW.
