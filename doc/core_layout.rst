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

.. image:: navec_core.png

The script keeps every size in one table at its top (DEVICES, MIM_W, MIM_L, RES_L), equal to
ip/navec_core.sp, so that a size change there is one edit in the script. The column count must
divide the finger count.

=========  ==================  ========  ======  ====  =======  ======  ============
Device     Kit device          W (um)    L (um)  nf    Columns  Finger  Contact rows
=========  ==================  ========  ======  ====  =======  ======  ============
XNL        nfet_01v8           280       0.15    28    2        10 um   1
XPL        pfet_01v8           640       0.15    64    2        10 um   1
M1         nfet_01v8           1800      0.15    360   8        5 um    2
M2         nfet_g5v0d10v5      6400      0.5     640   8        10 um   1
XCP1/2     cap_mim_m3_1        30        20                             equal units
XRCP       res_high_po_0p35    0.35      11.5
=========  ==================  ========  ======  ====  =======  ======  ============

M1 has 5 um fingers (nf = 360, 180 before), which brings the poly share of its gate resistance
from about 1.6 ohm to 0.43 ohm. Two rows of contacts in each of M1's strips halve its contact
resistance, at the cost of twice the junction area on S2 and VSS.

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

Resistance
----------

The extraction is capacitance only, so the script computes the gate and current-path
resistances from its own geometry, with the kit's typical sheet and contact resistances (poly
48.2 ohm/sq, met1 and met2 0.125, met3 and met4 0.047, contacts to n diffusion 185 ohm, to poly
152 ohm, mcon 9.3 ohm, via 4.5 ohm, via2 and via3 3.41 ohm). The script counts the cuts it
draws. A finger contacted at both ends counts as 1/12 of its poly resistance, plus its end caps.
A bus or stripe that collects current along its length and delivers it at one end counts as 1/3
of its resistance. The bench ``resistance`` prints the figures, and the configuration's own rows
hold them to the budgets below, which leave about 10% over the drawn values. The reference column
is the case that the first circuit's review simulated, which took PAE at ss_hot from 25.35% to
23.87%.

=========================  ==========  ==========  ===========  ================================
Figure                     Drawn       Budget      Reference    Largest part
=========================  ==========  ==========  ===========  ================================
M1 gate                    658 mohm    700 mohm    2000 mohm    fingers 430, G1 buses 194
M2 gate                    393 mohm    450 mohm    500 mohm     VCAS buses 194, fingers 135
VSS to M1's source         62.6 mohm   70 mohm     50 mohm      contacts 38.7, stripes 16.8
S2, M1 drain to M2 source  99.6 mohm   110 mohm    50 mohm      contacts 59.6, stripes 29.0
M2's drain to RFOUT        37.5 mohm   45 mohm     50 mohm      contacts 21.4, stripes 12.2
=========================  ==========  ==========  ===========  ================================

Note that the gates are well inside the reference, while the current path comes to 0.20 ohm
against 0.15 ohm, mostly in the contacts to diffusion. More contact rows lower it, and add
junction capacitance to S2.

Results
-------

Every figure below comes from one run of ``signoff run signoff/navec_core.toml -j 2`` on
2026-12-23 (17 minutes), whose verdict was SIGNOFF PASS, except the schematic column, which
comes from ``signoff sim signoff/navec_core.toml core --corner C --schematic`` on the same day.
DRC (the kit's KLayout deck and Magic's full rules), LVS and the capacitance extraction pass.
The layout is 175.8 x 124.5 um (21,894 um2). The layout fault tests/faults/short_end_cap.patch
is caught by DRC (2,224 li.3 errors in the KLayout deck).

The core bench (tb/core.sp) drives DIN with 40 ps edges, low for 43% of each period, through
32 ohm. That value is 0.75 VDD/Idsat of XP4 and XN4 at tt (35 and 30 ohm), averaged, from a
scratch operating-point run that is not kept. VCAS comes from 0.97 VDRV through the divider's
upper leg and 56 MIM units, VDRV through the board's bondwire and navec_decap, and RFOUT drives
the network of tb/board.sp. The figure is the fundamental over the last 20 periods of 25 ns,
which lies within 0.02 dB of the same window ending at 60 ns.

=========  =======================  ==================  ===================
Corner     core.pout_dbm, extracted  Same, schematic     Drain peak, extracted
=========  =======================  ==================  ===================
tt         17.52 dBm                17.90 dBm           4.17 V
ss_hot     16.53 dBm                16.46 dBm           3.85 V
ss_cold    16.33 dBm                16.57 dBm           3.81 V
ff_hot     17.83 dBm                18.10 dBm           4.35 V
ff_cold    18.08 dBm                18.57 dBm           4.41 V
=========  =======================  ==================  ===================

The row core_pout (at least 15 dBm) is met at every corner, worst 16.33 dBm at ss_cold.
Extraction adds 2.10 pF of wiring on S2, 1.53 pF on RFOUT (1.01 pF of it to S2), 1.26 pF on
VCAS and 0.88 pF on G1, against the schematic's former estimates of 120, 80 and 60 fF. The extra
Cp detunes the load, so the drain peak falls by 0.5 to 0.8 V and the drain current with it. G1's
load is about 15 times its estimate, which will slow M1's gate edges in the whole circuit, where
the duty and gate-rise rows are still open.

Because the extraction has no resistance, the computed resistances were also put into a scratch
copy of the schematic as lumped resistors (not kept). At ss_hot, Pout fell from 16.46 to
16.12 dBm and drain efficiency from 40.7% to 38.9%, and at ss_cold from 16.57 to 16.17 dBm. The
whole circuit had 0.35 points of PAE margin at ss_hot, so you should expect row pae to fail there
once the drawn core is simulated with its resistance. The whole circuit has not been run on the
drawn core yet.

Merged netlist
--------------

Magic's netlist has every finger as its own device (1,092 of them), and the core bench takes
about 5 minutes a corner on it. layout/merge_extracted.py reads build/extracted/navec_core.spice
and writes build/extracted/navec_core_merged.spice, in which each set of exactly parallel fingers
(same model, the same nets with drain and source in either order, the same sizes) is one finger
with m equal to their count. Capacitors and every other element are copied unchanged, and a line
that the script cannot read stops it with its line number. The configuration names the merged
netlist as the cell's ``extracted``, through the variable ``extracted``, so sign-off checks it
against the schematic and against Magic's capacitance and simulates it. ``make`` extracts with
``-D extracted=``, which gives Magic's own netlist, and then merges.

The fingers are merged with m rather than with summed nf, because the kit's body resistors do
not scale with nf (see the note on the body resistance of merged fingers). The two netlists were
compared with ``signoff sim signoff/navec_core.toml core --corner C`` on 2026-12-23, with
``-D extracted=`` for Magic's.

=========  ===================  ==========  ===================  ==========
Corner     Magic's netlist      Bench time  Merged netlist       Bench time
=========  ===================  ==========  ===================  ==========
tt         17.519 dBm           4 min 58 s  17.519 dBm           18 s
ss_cold    16.327 dBm           5 min 27 s  16.327 dBm           21 s
=========  ===================  ==========  ===================  ==========

The merged netlist has 9 transistors in place of 1,092 and all 3,883 fF of Magic's wiring
capacitance. ``signoff run signoff/navec_core.toml -j 2`` on it (2026-12-23, 1 min 52 s, SIGNOFF
PASS) passes pex, lvs, drc, every row and the layout fault, and gives core.pout_dbm of 17.52,
16.53, 16.33, 17.83 and 18.08 dBm at tt, ss_hot, ss_cold, ff_hot and ff_cold, the figures of the
results table above.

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
