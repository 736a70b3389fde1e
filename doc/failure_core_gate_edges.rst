Gate edges on the drawn core
============================

What failed
-----------

The figures of this section and of the four attempts that follow were read against the simulator's
ground. Against the chip's VSS, which is M1's source, the edges are slower, and the section "Read
against the chip's VSS" gives the current figures and three further attempts judged that way.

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
1360/480 um, M1 1800 um                        58.2 ps       51.5 ps     0.447 ss_hot     167.0 mW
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

Fourth attempt, the trim on a copy of G1
----------------------------------------

The duty trim held DIN, so every faster last stage moved the duty at M1's gate. In this attempt the
trim senses a copy of G1 instead, and the last stage is sized for its edges alone. The core's ports
carry no G1, so the driver holds a replica of the last stage at 1/40 of its size (32/9 um), driven
from DIN and loaded by a 45 um gate and a 3 um MIM square, which are 1/40 of M1 and of G1's drawn
wiring. A small inverter behind the replica keeps the filter and the reference near 0.9 V, where the
transconductor has its headroom. The reference became 6/11 of VDRVI, from eleven matched units, to
centre the duty in its window. The last stage became XPL 1280 um and XNL 360 um, and XN3, XN4 and XP4
of the driver became 35, 200 and 280 um to keep the taper near 3.4. M1, M2 and the MIM pair kept
their sizes, because the wider M1 above had already taken pdc over its limit.

XPL in two columns of 64 fingers broke the latch-up rule LU.3 (p diffusion more than 15 um from its
well tie) in Magic's deck. Drawn in four columns of 32 fingers, it passes
``signoff run signoff/navec_core.toml`` (DRC, LVS, extraction, every row and the layout fault),
with the core 201.8 x 124.5 um.

The replica follows G1 closely. In a scratch copy of the driver bench at ss_cold (not kept), with
the same sizes but XN4 at 140 um, the replica was high for 0.415 of the period against 0.417 at G1. What is left of the spread comes from
the inverter behind the replica and the transconductor's own offset, which together put ss_cold
0.03 below ss_hot.

Every figure below comes from ``signoff sim signoff/navec.toml BENCH --corner C --samples 0 -j 1`` on
the extracted core. Those marked with an asterisk come from commit 54be52f of branch core3 (XPL in
four columns), the others from commit adf5aaf (XPL in two columns, otherwise the same). The column
before comes from commit bb316bf.

=========  ============  ============  ============  ===============
Corner     Duty          Rise at G1    Fall at G1    Trim margin
=========  ============  ============  ============  ===============
tt         0.434         42.7 ps       54.0 ps
ss_hot     0.441*        56.7 ps*      66.6 ps*
ss_cold    0.412*        57.6 ps*      59.1 ps*      74.8 deg, 5.0 MHz
ff_hot     0.435         39.3 ps       52.8 ps
ff_cold    0.428         32.6 ps       39.6 ps       62.7 deg, 17.0 MHz
=========  ============  ============  ============  ===============

Before, the driver bench gave a duty of 0.424, a rise of 90.1 ps and a fall of 61.3 ps at ss_cold.
Rows gate_rise and gate_fall are met with 2.4 and 0.9 ps to spare, the duty keeps 0.009 to the top
of its window at ss_hot and 0.012 to the bottom at ss_cold, and the trim keeps its margin. The fall
at ss_hot (66.6 ps) is outside the 60 ps that the row judges at ss_cold only.

=========  ===============  ============  ===========  ===============  ===============
Corner     Pout             PAE           H2           pdc              pdc before
=========  ===============  ============  ===========  ===============  ===============
tt         17.74 dBm*       31.82%*       -37.73 dBc*  166.9 mW*        151.8 mW
ss_hot     16.73 dBm        30.34%        -42.60 dBc   134.3 mW         123.2 mW
ss_cold    16.91 dBm        33.51%        -42.76 dBc   127.7 mW         not run
ff_hot     17.93 dBm*       27.89%*       -35.40 dBc*  200.1 mW*        180.2 mW
=========  ===============  ============  ===========  ===============  ===============

The last stage and its taper draw 7.2 mA more from VDRV at tt (31.3 against 24.2 mA), so pdc rises by
15 mW and PAE falls by 2.5 points there. PAE before was 34.37% at tt, 32.52% at ss_hot and 30.53%
at ff_hot. Pout keeps at least 16.7 dBm and H2 at most -35.4 dBc at every corner that was run.

The stack bench reads worse than before, because its fixed DIN pulse now gives a longer pulse at G1
and because it counts the larger last stage's current with the switch's (see "Switch peak current
in the stack bench").

=========  ================  ===============  ===============  ==========
Corner     Peak              isat_ratio       m1_drop_v        coss_frac
=========  ================  ===============  ===============  ==========
tt         257.7 (213.4) mA  1.41 (1.71)      0.119 (0.097) V  0.869
ss_hot     216.2 (173.2) mA  0.98 (1.23)      0.145 (0.113) V  0.855
ss_cold    211.9 (172.6) mA  1.15 (1.41)      0.098 (0.078) V  0.854
ff_hot     295.6 (240.5) mA  1.51 (1.86)      0.166 (0.132) V  0.884
ff_cold    307.7 (259.8) mA  1.99 (2.36)      0.087 (0.072) V  0.883
=========  ================  ===============  ===============  ==========

The stack figures are from commit 54be52f, with those of commit bb316bf in parentheses.

Why the fourth attempt was not kept
-----------------------------------

The attempt meets gate_rise, gate_fall, duty and trim_margin at once, which no sizing did before,
but stack_isat and stack_drop miss by more than with the first stage, pdc at tt is 166.9 mW against
an aim of about 165 mW (170 mW limit), and PAE at ff_hot falls to 27.9%, below the 28% kept as a
margin. The drawn core and the driver therefore keep their first sizes and the sense on DIN. The
attempt is on branch core3 as commits adf5aaf and 54be52f, so that it can be taken up again once the
stack bench reads the switch's own current. Read that way, the first core misses only stack_drop,
by 1 mV at ff_hot, and a wider M1 to mend it would cost pdc that the faster stage has already spent.


Read against the chip's VSS
---------------------------

The pa bench now reads M1's gate against VSS at full power and takes its 10%, 50% and 90% levels as
fractions of VDRVI over VSS, averaged over the last eight periods of its window (``tb/pa_post.py``).
It reports the slowest edge of those periods. The thin-oxide blocks run from navec_rail's VDRVI.
Every figure below comes from ``signoff sim signoff/navec.toml pa --corner C --samples 0 -j 1`` on
commit 5c52ead, with the drawn core's merged netlist (capacitance only) and every other block a
schematic.

=========  ======  ============  ============  ========  ======
Corner     Duty    Rise at G1    Fall at G1    pdc       PAE
=========  ======  ============  ============  ========  ======
tt         0.429   90.1 ps       61.0 ps       150.7 mW  33.5%
ss_hot     0.437   106.2 ps      79.9 ps       122.2 mW  31.8%
ss_cold    0.403   112.5 ps      71.8 ps       112.3 mW  34.8%
ff_hot     0.433   86.8 ps       62.1 ps       172.2 mW  30.5%
ff_cold    0.412   78.6 ps       46.0 ps       167.8 mW  34.1%
=========  ======  ============  ============  ========  ======

Rows gate_rise and gate_fall miss at ss_cold by 52.5 and 11.8 ps. In the waveform of a scratch run at
ss_cold (the 180 ns version of the driver bench below, with 10 mV moved on the trim's reference), G1
rises quickly to about 1.0 V in 50 ps and then creeps to 90% of the rail over another 60 ps, while M1
turns on. G1 spends only about 30 ps at the top before it falls again.

Attempts judged against VSS
---------------------------

Each attempt was a scratch copy of commit 04b7cb3, run with
``signoff sim signoff/navec.toml driver --corner ss_cold --samples 0 -j 1``. That version of the driver
bench read the duty and edges from 180 ns, before the trim and VCAS had settled, and gave 107.3 ps, 69.5 ps and a
duty of 0.402 at ss_cold for the committed design, which is the baseline the attempts are judged on. Attempts 6 and 7 changed
the core's last stage in a copy of ip/navec_core.sp and, to match it, in a copy of the merged netlist
(the device multipliers of XPL and XNL), so that the drawn wiring stays in the run. A run with the
schematic core alone would have left out G1's 0.88 pF of drawn wiring. That wiring is the
640/280 um stage's, so both are optimistic about G1's load. None was kept.

==  ====================================================  ========  ========  ======  ===========================
#   Change                                                Rise      Fall      Duty    Result
==  ====================================================  ========  ========  ======  ===========================
5   Driver only: XN4 90 to 180 um, XP3 126 to 182 um      105.5 ps  71.6 ps   0.400   both edges miss
6   As 5, with XPL 1280 um (XNL 280 um)                   86.0 ps   82.3 ps   0.411   both edges miss
7   As 5, with XP4 300 um, XN4 270 um, XN3 42 um,         none      none      none    M1 never turns on
    XPL 1920 um and XNL 420 um
==  ====================================================  ========  ========  ======  ===========================

A faster DIN (attempt 5) leaves the rise nearly unchanged, so the slow part of the edge is set by
XPL against G1's load, not by DIN. Doubling XPL (attempt 6) takes 21 ps off the rise, but its drain capacitance
slows the fall by 13 ps. In attempt 7, G1 peaks at 0.26 V in every cycle with DRV_OK high,
and the trim runs to its floor (vtrim 0.37 V and still falling at 200 ns) without lengthening the
pulse. DIN was not probed. The likely cause is that the on-time cut, timed from node a, ends each low
pulse of DIN before DIN, loaded by 2340 um of gate, has fallen far enough. No attempt kept the
rise within 60 ps. The fourth attempt above cost about 15 mW at tt for 640 um more of XPL, and pdc at
tt is now 150.7 mW, so a stage large enough for 60 ps against VSS, well beyond the 1280 um of
attempt 6, would most likely break pdc as well. Rows gate_rise and
gate_fall stay unmet, with 112.5 and 71.8 ps at ss_cold as the figures of the committed design.


The 2160 um core with the replica-sensed trim
----------------------------------------------

M1 grew to 2160 um and the last stage to 760/260 um, so that M1's drop stays within 0.1 V with the
core's wire resistance in series (see "M1's drop with the drawn wire resistance"), and the duty trim
now senses a replica of the last stage (see "Switch duty across corners"). The edges at ss_cold got
slower with the larger gate. The figures come from ``signoff sim signoff/navec.toml pa --corner C
--samples 0 -j 1`` on commit e89b22d (extracted core with its resistance, other blocks schematic),
read against VSS.

=========  ======  ============  ============
Corner     Duty    Rise at G1    Fall at G1
=========  ======  ============  ============
tt         0.426   88.8 ps       75.6 ps
ss_hot     0.430   110.4 ps      104.5 ps
ss_cold    0.436   116.7 ps      91.6 ps
ff_hot     0.419   89.5 ps       80.2 ps
=========  ======  ============  ============

Rows gate_rise and gate_fall miss at ss_cold by 56.7 and 31.6 ps and stay in signoff/pending with
the seven attempts above. The three attempts made on this core follow.


Attempts on the 2160 um core
----------------------------

Each of the three attempts on this core has a record of its own:

- "Gate edges, attempt 8, with the last stage doubled"
- "Gate edges, attempt 9, with the last stage tripled and its taper"
- "Gate edges, attempt 10, with node a's pull-down scaled"

Each was a scratch copy of commit 7c471a5 run with ``signoff sim signoff/navec.toml pa --corner
ss_cold --samples 0 -j 1`` on the extracted core, and none met both edges with the switch running
every cycle, so tt, ff_hot and the stack bench were not run and the design is unchanged.

The rise at ss_cold is set by XPL's on-resistance against G1's load once G1 is past half of VDRVI.
VDRVI over VSS moves by less than 1 mV through the edge, so the rail plays no part. A doubled XPL took
the rise from 116.7 to 75.8 ps, and a tripled one (2280/520 um) gave 58.8 ps rise and 59.9 ps fall on
the pulses that passed, so 60 ps needs about three times the present stage. Both sizings lost
cycles in the driver's front. Probed in attempts 9 and 10, node a no longer reached VDRVI under the
wider gate at b, so b did not fall far enough in every cycle, and the on-time cut never fired. A stage that size
needs XP1 and the first inverter grown with the gate at b, and the cut timed from a checked again.
The cost in pdc was not measured, because no attempt switched every cycle. The fourth attempt on the
1800 um core (see "Fourth attempt, the trim on a copy of G1") measured 15 mW at tt for 640 um more of
XPL with its taper. A stage 1520 um wider, with its taper, would on that figure add well over 30 mW to
the present 161 mW, against the limit of 170 mW. The 9 mW left would buy about 400 um more of XPL,
which on the trend of the two runs leaves the rise near 90 ps. With M1 held at 2160 um by stack_drop,
60 ps at ss_cold is therefore not reachable within pdc at tt by sizing the last stage, and rows
gate_rise and gate_fall stay in signoff/pending with 116.7 and 91.6 ps as the figures of the committed
design.
