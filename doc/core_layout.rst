Drawn switch core
=================

navec_core is drawn by layout/navec_core.py, a klayout.db script that writes
build/gds/navec_core.gds when you run ``make``. Every transistor is a bank of columns of
horizontal fingers. Each finger is contacted at both ends by a poly bar, and the bars are strapped
on met1 to met3 into a gate grid with a bus along the bottom and the top of the bank. Source and
drain strips alternate on li and met1 across each column, and vertical stripes on met2 to met4
collect them. Source stripes reach the bus below the bank and drain stripes the bus above it, so
the switch current flows straight up: ground bus, M1, the S2 plate, M2, the RFOUT bus. The last
driver stage sits left of M1 with XNL under XPL, G1 between them on met4, and G1 drops into M1's
gate grid at its left edge. The MIM pair and the midpoint resistor sit right of the switch.

M1 differs from the other banks in three ways. Its drain stripe is the left one of each column,
so that it lies under M2's source stripe across the S2 plate. Its gate bars are two 1.6 um bars beside each column
rather than one bar across the gap between columns, which holds G1's wiring capacitance down.
Its met4 stripes spread over the gate bars, which end at met3, so that each stripe is about
5.5 um wide on met4 against 1.8 um on met2 and met3. Column 0 keeps its left stripe narrow,
because G1's met4 enters the gate grid there. Met5 landings with via4 fields sit on the ground
and RFOUT buses (see Pad landings below).

.. image:: navec_core.png

The script keeps every size in one table at its top (DEVICES, MIM_W, MIM_L, RES_L), equal to
ip/navec_core.sp, so that a size change there is one edit in the script. The column count must
divide the finger count.

=========  ==================  ========  ======  ====  =======  ======  ============
Device     Kit device          W (um)    L (um)  nf    Columns  Finger  Contact rows
=========  ==================  ========  ======  ====  =======  ======  ============
XNL        nfet_01v8           260       0.15    26    2        10 um   1
XPL        pfet_01v8           760       0.15    76    2        10 um   1
M1         nfet_01v8           2160      0.15    432   8        5 um    2
M2         nfet_g5v0d10v5      5280      0.5     528   8        10 um   1
XCP1/2     cap_mim_m3_1        40        40                             equal units
XRCP       res_high_po_0p35    0.35      11.5
=========  ==================  ========  ======  ====  =======  ======  ============

M1 has 5 um fingers, which keeps the poly share of its gate resistance near 0.36 ohm. Two rows of
contacts in each of M1's strips halve its contact resistance, at the cost of twice the junction
area on S2 and VSS. M1 is 2160 um wide (1800 um before), so that its drop at the peak current
stays within 0.1 V with the wire resistance of its source and drain in series. The last stage is
760/260 um (640/280 um before), which keeps G1's duty within 0.40 to 0.45 with the larger gate
charge. The versions that missed are recorded in "M1's drop with the drawn wire resistance".

M2 is 5280 um with 40 x 40 um MIM units because of the bottom of the VDDPA range. At VDDPA 0.6 V
the drain sits below VCAS less M2's threshold, so M2 conducts and the drain sees M2's gate
capacitance as well as its junction. The 6400 um core with 30 x 20 um units put M2 and its wiring
at 0.964 of Cp at the crossing x_ff_hot_low, against 0.9 for row stack_coss, on the extracted core
of commit 7c471a5 with
``signoff sim tb/crossings.toml stack --corner x_ff_hot_low --samples 0 -j 1``.
A narrower M2 with larger MIM units meets the row, and the board load moved to 14 ohm (X/R -0.15)
to suit the larger Cp. M2 cannot be much narrower, because the contacts to its diffusion set the
RFOUT path's resistance, which is 44.9 mohm against a budget of 45 mohm at 5280 um. The attempts
are recorded in "M2's share of Cp at VDDPA 0.6 V", and the crossing runs of this core in
"Crossing runs".

Ports
-----

=======  ======  ===================================================
Port     Label   Place
=======  ======  ===================================================
VSS      met4    Ground bus along the bottom, also XCP2's bottom plate
RFOUT    met4    Bus along the top, over XCP1's top plate
VDRVI    met4    Bus above XPL, over its well tie
DIN      met3    Gate bus between XNL and XPL
VCAS     met3    Left gate bar of M2
=======  ======  ===================================================

A substrate tie runs under the ground bus and between every pair of switch columns. It is
split at the thick-oxide marker and joined across on li. XPL has well ties above and below it.
VSS is the only substrate ground.

Pad landings
------------

The core has no bond pad of its own. The level above brings VSS from the downbonds and RFOUT
from its bond pads (four bondwires in the board model) on met5, and lands on the core's met4 buses only at the met5 landings
that the script draws. Each landing spans the full height of its bus and holds a via4 field.
Those at the transistor columns are 11.4 um wide (28 cuts on the ground bus, 35 on the RFOUT bus),
and those at the MIM pair are 38.4 um wide (96 and 120 cuts). The level above must join every
landing, because the resistance rows count the buses only up to them.

=========  =========  ===========================================================
Bus        Landings   Place
=========  =========  ===========================================================
VSS        11         one under each of M1's 8 columns, one under each half of XNL, one under XCP2
RFOUT      9          one over each of M2's 8 columns, one over XCP1
=========  =========  ===========================================================

Each switch column's current thus leaves the bus within its own 13 um pitch. The ground bus is
184.0 um long and 6.7 um tall (about 27 squares of met4, 1.3 ohm end to end), so a single pad at
one end would have added a large share of that to M1's source. Only M1's source and M2's drain
are counted to the landings. The last stage's ground current and Cp's current reach the same bus
but are not counted. The met5 of the level above, from the landings to the pads, is not drawn and
not counted either.

Resistance
----------

The extraction is capacitance only, so the script computes the gate and current-path
resistances from its own geometry, with the kit's typical sheet and contact resistances (poly
48.2 ohm/sq, met1 and met2 0.125, met3 and met4 0.047, met5 0.029, contacts to n diffusion 185 ohm,
to poly 152 ohm, mcon 9.3 ohm, via 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm). The script
counts the cuts it draws. A finger contacted at both ends counts as 1/12 of its poly resistance,
plus its end caps. A bus, stripe or via field that collects current along its length and
delivers it at one end counts as 1/3 of its resistance. Each current path is counted in these
parts:

- contacts, strips and vias from the diffusion up to the stripes;
- the stripes along the column, met2 to met4 in parallel;
- the lead, met4 alone from the column's end to its bus, or to the middle of the S2 plate;
- on VSS and RFOUT, the landing (met4 across the bus into the via4 field) and the via4 cuts.

The S2 plate between M1 and M2 is counted half on each side. The bench ``resistance`` prints the
figures, and the configuration's own rows hold them to the budgets below. The reference column
is the case that the first circuit's review simulated, which took PAE at ss_hot from 25.35% to
23.87%. The drawn figures come from ``python3 layout/navec_core.py --report`` on commit bcf13b6,
computed from the drawn geometry.

=========================  ==========  ==========  ===========  =========================================
Figure                     Drawn       Budget      Reference    Largest parts
=========================  ==========  ==========  ===========  =========================================
M1 gate                    584 mohm    700 mohm    2000 mohm    fingers 358, G1 buses 194
M2 gate                    433 mohm    450 mohm    500 mohm     VCAS buses 194, fingers 164
VSS to M1's source         55.1 mohm   70 mohm     50 mohm      contacts 31.8, stripes 10.8, lead 3.4, landing 3.3
S2, M1 drain to M2 source  97.7 mohm   110 mohm    50 mohm      contacts 58.1, stripes 21.4, leads 7.4
M2's drain to RFOUT        44.9 mohm   45 mohm     50 mohm      contacts 26.0, stripes 10.0, landing 3.4
=========================  ==========  ==========  ===========  =========================================

The G1 strap on met4 from the last stage's drains to M1's gate grid is not counted, because it is
in series with the last stage's own output resistance of some 30 ohm.

Resistance in the simulated netlist
-----------------------------------

layout/merge_extracted.py writes these resistances into the merged netlist as plain resistors
in series at the switch's terminals, so that every row that simulates the core (the core, stack,
pa and stress benches and the rest) sees them. Each resistor moves one terminal of M1 or M2 onto
an inner node. The extracted capacitance stays on the bus or plate net, and the bodies stay on
VSS. ``make`` writes the script's report to build/extracted/navec_core_resistance.txt and merges
with it, so that the merged netlist is remade whenever layout/navec_core.py changes. The merge
fails on a report that is missing, lacks a figure or has a line that is not ``name = number``.
The values below are those that ``make extracted`` wrote on commit bcf13b6.

==========  ============  ============  ========================  =========
Resistor    Outer net     Inner net     Figure of the report      Value
==========  ============  ============  ========================  =========
Rg1_m1      g1            g1_m1         m1_gate_mohm              584 mohm
Rvss_m1     VSS           vss_m1        vss_path_mohm             55.1 mohm
Rs2_m1      s2            s2_m1         m1_drain_mohm             53.8 mohm
Rvcas_m2    VCAS          vcas_m2       m2_gate_mohm              433 mohm
Rs2_m2      s2            s2_m2         m2_source_mohm            43.9 mohm
Rrfout_m2   RFOUT         rfout_m2      rfout_path_mohm           44.9 mohm
==========  ============  ============  ========================  =========

G1 and S2 keep their names on the driver's side and on the plate, so benches that read
``xcore.g1`` see the last stage's output, and the stack bench's M1 drop (read at ``s2``) counts
M1's source and drain wiring. The bench ``resistance`` also reads the simulated netlist and fails
unless it carries exactly these six resistors with the geometry's values, within 0.5%, and unless
every transistor has the width of the script's size table.

Results
-------

Every figure below comes from the extracted core with its resistance in series, on commit
bcf13b6. ``signoff run signoff/navec_core.toml -j 1`` (1 min 19 s of wall time) gave SIGNOFF
PASS: DRC (the kit's KLayout deck and Magic's full rules), LVS, the capacitance extraction, every
row at every corner and the layout fault tests/faults/short_end_cap.patch. The layout is 185.8 x
120.7 um (22,422 um2), and Magic finds 4,064 fF of wiring capacitance.

The core bench (tb/core.sp) drives DIN with 40 ps edges, low for 43% of each period, through
32 ohm. VCAS comes from 0.97 VDRV through the divider's upper leg and 56 MIM units, VDRV through
the board's bondwire and navec_decap, and RFOUT drives the network of tb/board.sp (14 ohm, X/R
-0.15). The figure is the fundamental over the last 20 periods of 25 ns. The second column is the
6400 um core with its resistance, from the same command on commit 9e7afd4, whose board network was
set for 16 ohm. The row core_pout (at least 15 dBm) is met at every corner, worst 16.14 dBm at
ss_cold, which is 0.17 dB below the 6400 um core.

=========  =========================  =========================
Corner     core.pout_dbm, extracted   Before (6400 um, 9e7afd4)
=========  =========================  =========================
tt         17.44 dBm                  17.55 dBm
ss_hot     16.31 dBm                  16.58 dBm
ss_cold    16.14 dBm                  16.31 dBm
ff_hot     17.81 dBm                  17.88 dBm
ff_cold    18.07 dBm                  18.07 dBm
=========  =========================  =========================

The stack bench gives the following on commit bcf13b6, from
``signoff sim signoff/navec.toml stack --corner C --samples 0 -j 1 --out build/stack_C``.
Its search of DIN's low time steps by the secant since commit 2708ec9, so it settles at ss_cold
too (see "Switch peak current in the stack bench").

=========  ==========  ===========  ==========  ===========
Corner     Peak (mA)   M1 drop (V)  isat ratio  Coss / Cp
=========  ==========  ===========  ==========  ===========
tt         143.0       0.0680       2.16        0.679
ss_hot     93.7        0.0585       1.98        0.653
ss_cold    119.1       0.0568       1.73        0.652
ff_hot     167.7       0.0928       2.32        0.708
ff_cold    183.4       0.0619       2.72        0.706
=========  ==========  ===========  ==========  ===========

The rows stack_drop (at most 0.1 V), stack_isat (at least 1.3) and stack_coss (at most 0.9) are
met at every corner. The drop is closest to its limit at ff_hot (0.0928 V) and the isat ratio at
ss_cold (1.73). On the 6400 um core and its 16 ohm load (the same command on commit 4f7907d) the
peak was 134.0 mA at tt, the isat ratio 2.08 at worst and Coss / Cp 0.855 to 0.884.

The whole circuit's figures on this core, with the thin-oxide blocks on navec_rail's VDRVI, are
in the README's results table and the datasheet, each with its run.

Current density
---------------

The script also computes the current density on each side of M1 and M2 (printed on stderr by
``--report``) for a switch current of 60 mA DC and a peak of 300 mA, and holds it against the
kit's electromigration limits at Tj = 90 C from its technology LEF (DC average, and RMS for the
peak, which the peak bounds from above). The current is taken as shared evenly between cuts, and
between the stripes' layers by their conductance. The worst figures, from
``python3 layout/navec_core.py --report`` on commit bcf13b6, are these. They are all M1's, which
this core shares with the 6400 um one.

===========  =================  ============  =================  ===========
Layer        At 60 mA DC        DC limit      At 300 mA peak     RMS limit
===========  =================  ============  =================  ===========
met2         0.66 mA/um         2.8 mA/um     3.30 mA/um         6.1 mA/um
met3, met4   1.75 mA/um         6.8 mA/um     8.77 mA/um         14.9 mA/um
mcon         0.011 mA/cut       0.36 mA/cut   0.053 mA/cut
via1         0.028 mA/cut       0.29 mA/cut   0.139 mA/cut
via2, via3   0.017 mA/cut       0.48 mA/cut   0.086 mA/cut
via4         0.27 mA/cut        2.49 mA/cut   1.34 mA/cut
===========  =================  ============  =================  ===========

The worst met2 to met4 figures are on the narrow drain stripe of M1's column 0. Every figure is
within its limit, the peak within 59% of the RMS limit. The buses between landings and the gate
networks are not computed.

Merged netlist
--------------

Magic's netlist has every finger as its own device (1,062 of them from ``make extracted`` on
commit bcf13b6), and the core bench took about 5 minutes a corner on the 1800 um core's. layout/merge_extracted.py
reads build/extracted/navec_core.spice and writes build/extracted/navec_core_merged.spice, in which
each set of exactly parallel fingers (same model, the same nets with drain and source in either
order, the same sizes) is one finger with m equal to their count, and then adds the series
resistors above. Capacitors and every other element are copied unchanged, and a line that the
script cannot read stops it with its line number. The configuration names the merged netlist as
the cell's ``extracted``, through the variable ``extracted``, so sign-off checks it against the
schematic and against Magic's capacitance and simulates it. ``make`` extracts with
``-D extracted=``, which gives Magic's own netlist, and then merges.

The fingers are merged with m rather than with summed nf, because the kit's body resistors do
not scale with nf (see the note on the body resistance of merged fingers). On the 1800 um core
without resistance, ``signoff sim signoff/navec_core.toml core --corner C`` gave the same power
on both netlists (17.519 dBm at tt, 16.327 dBm at ss_cold, on 2026-12-23), in 18 to 21 s on the
merged one against about 5 minutes on Magic's.

Commands
--------

=========================================================  =================================================
Command                                                    What it does
=========================================================  =================================================
``make``                                                   Draws the GDS, extracts it and merges the netlist
``make gds``                                               Draws build/gds/navec_core.gds (about 10 s)
``make layout-png``                                        Redraws doc/navec_core.png from it
``python3 layout/navec_core.py --report``                  Prints the resistances, with their parts on stderr
``signoff extract signoff/navec_core.toml navec_core``     Matches the layout and copies the merged netlist it simulates
``make extracted``                                         Writes Magic's netlist and the merged one to build/extracted
``signoff sim signoff/navec_core.toml core --corner tt``    Runs the core bench on the extracted netlist
``signoff run signoff/navec_core.toml``                    DRC, LVS, extraction, every row at every corner, and the layout fault
=========================================================  =================================================
