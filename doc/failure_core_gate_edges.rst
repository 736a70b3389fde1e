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

Tried
-----

M1's gate plates became narrow strips over single-contact poly bars, with 4.0 um buses to hold
its gate resistance at 656 mohm (budget 700 mohm). That took 44 fF off G1 and moved the edges to
90.6 ps and 61.6 ps at ss_cold, so the fix is in the sizes. A last stage of 1360/480 um,
with XN3, XP4 and XN4 of the driver grown to 35, 301 and 157.5 um to keep the taper, met both edges. All figures
below come from ``signoff sim signoff/navec.toml BENCH --corner C --samples 0`` on the extracted
core.

=============================================  ============  ==========  ===============  ==============
Sizes (XPL/XNL, M1)                            Rise ss_cold  Fall        Duty             pdc at tt
=============================================  ============  ==========  ===============  ==============
640/280 um, M1 1800 um (first drawn core)      91.4 ps       62.1 ps     0.407 ss_cold    148.4 mW
1920/480 um, M1 2520 um                        59.0 ps       56.7 ps     0.423 ss_cold    199.2 mW
1280/360 um, M1 1800 um                        57.8 ps       56.3 ps     0.465 ss_hot     168.4 mW
1360/480 um, M1 1800 um                 58.2 ps       51.5 ps     0.447 ss_hot     167.0 mW
=============================================  ============  ==========  ===============  ==============

The larger M1 was tried to hold M1's drop at the switch's peak within 0.1 V at ff_hot. It met the
edges but took the DC power at tt 29 mW over its 170 mW limit, so M1 stays at 1800 um. With a
360 um XNL, G1's fall ended M1's on-time late and the duty reached 0.465 at ss_hot, which the
480 um XNL brings back to 0.447.

Why none was kept
-----------------

Each of the three sizings above meets the edges and breaks another row. The last one, 1360/480 um,
kept pdc at tt 3 mW inside its limit with the driver of its own run. Merged with the driver that
holds the on-time cut's floating nodes and compares its trim with 9/16 of VDRVI, it missed locked
and project rows in ``signoff sim signoff/navec.toml BENCH --corner C --samples 0`` on 2026-12-23
(extracted core):

===========================  ===========  ==============
Row                          Figure       Corner
===========================  ===========  ==============
pdc (at most 170 mW)         170.7 mW     tt
duty (0.40 to 0.45)          0.466        ss_cold
duty                         0.456        ss_hot
trim_margin (at least 45)    44.3 deg     ss_cold
stack_isat (at least 1.3)    0.96         ss_hot
===========================  ===========  ==============

The drawn core therefore keeps its first last stage (640/280 um) and the first gate strapping, and
rows gate_rise and gate_fall stay listed with these three recorded attempts. Meeting them without
raising pdc needs less gate charge at the same drop, for example a sense of M1's own gate in the
duty trim (so that the last stage's skew no longer adds to the duty) together with a narrower M1.

The faster edges raised the switch's peak current in the stack bench, whose DIN pulse is fixed.
With the 1280/360 um stage, G1 was high for 0.49 of the period there at ss_hot, against 0.447 in
the driver bench, and M1's own current peaked at 212 mA against 173 mA before. The rows
stack_isat and stack_drop missed by more than with the first stage
(``signoff sim signoff/navec.toml stack --corner C``, extracted core, 1360/480 um stage).

=========  ==========  ===========  ===========  ==========
Corner     Peak        isat_ratio   m1_drop_v    coss_frac
=========  ==========  ===========  ===========  ==========
tt         267 mA      1.36         0.124 V      0.869
ss_hot     222 mA      0.96         0.150 V      0.855
ss_cold    222 mA      1.10         0.104 V      0.854
ff_hot     308 mA      1.45         0.174 V      0.884
ff_cold    325 mA      1.88         0.092 V      0.883
=========  ==========  ===========  ===========  ==========

With that stage, in its own run, the rise at ss_cold kept 1.8 ps of margin, the duty at ss_hot 0.003 and pdc at tt 3 mW.
