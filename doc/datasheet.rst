navec datasheet
===============

navec is a single-ended Class-E power amplifier in SKY130 for the transmitter of a low-power radio
that sends constant-envelope GFSK or GMSK. It delivers at least 15 dBm into 50 ohms at 1.95 GHz
from an 8 dBm input, and you set its output power with its drain supply VDDPA, from 0.6 to 1.8 V.
The switch is a cascode of a thin-oxide nfet_01v8 (M1) under a thick-oxide nfet_g5v0d10v5 (M2). A
tapered inverter driver switches M1, and the shunt capacitance Cp is M2's own output capacitance
with a pair of MIM capacitors. The feed inductor and the load network are on your board.

Ports
-----

======  ======  ==========================================================================
Port    Kind    Use
======  ======  ==========================================================================
RFIN    input   1.95 GHz sine, 8 dBm available from 50 ohms, terminated and AC-coupled on chip
RFOUT   output  Drain of M2. Your feed inductor brings VDDPA here, and your load network takes the power
EN      input   1.8 V CMOS enable, high for on. An open pin is pulled low, which is off
VDRV    supply  1.8 V plus or minus 10% for every block
VSS     ground  Common ground, returned to the board through many downbonds
======  ======  ==========================================================================

VDDPA has no pin of its own. It reaches the core only through the feed inductor, so the VDDPA
current is the drain current. A local regulator supplies the thin-oxide blocks from VDRV and keeps
their rail below the thin-oxide rating when VDRV is at 1.98 V. It runs whether EN is high or low,
so VDRV draws about 2 mA while EN is low, and only the VDDPA current is limited in idle.

Operating conditions
--------------------

==========================  ==============================================================
Quantity                    Range
==========================  ==============================================================
VDRV                        1.8 V plus or minus 10% (1.62 to 1.98 V)
VDDPA                       0.6 to 1.8 V, never above 1.8 V
RF input                    1.95 GHz sine, 8 dBm available from a 50 ohm source
EN                          0 V for off, VDRV for on
Load                        50 ohms through the off-core network below
Temperature                 -40 to 85 C
==========================  ==============================================================

Every figure of this datasheet is simulated with the board network of the benches: a feed
inductor of 0.836 nH, four drain bondwires of 1 nH in parallel, a series resonator of 10 pF and
2.08 nH, a trap at twice the carrier (2 nH and 0.833 pF to ground) and a 1.51 pF shunt capacitor at
the 50 ohm load. The network presents 14 ohm with X/R = -0.15 to the drain. Each of these parts has a Q of 20 at 1.95 GHz. If your network differs, the
output power and PAE will differ too. The load-pull below shows how they move with the load.

The corners are those of the specification's configuration. VDDPA is 1.8 V at every corner unless
a row names another value.

=========  =======  ======  ===========  ===================
Corner     Process  VDRV    Temperature  Resistors and MIMs
=========  =======  ======  ===========  ===================
tt         tt       1.8 V   27 C         typical
ss_hot     ss       1.62 V  85 C         high
ss_cold    ss       1.62 V  -40 C        high
ff_hot     ff       1.98 V  85 C         low
ff_cold    ff       1.98 V  -40 C        low
=========  =======  ======  ===========  ===================

Setting the output power
------------------------

You set the output power with VDDPA alone, and keep VDRV, EN and the RF input as they are. The
output power follows a square law in the supply, (VDDPA - Vk)^2, since the switch's drain swings
in proportion to VDDPA. VDDPA must never exceed 1.8 V, because M2's drain peaks at about 2.3
times VDDPA (4.09 V at 1.8 V and tt) and the stress rows check every device's rating with VDDPA
at 1.8 V.

The table below comes from the ctrl bench on transistors at tt, which steps VDDPA from 0.6 to
1.8 V in 0.2 V steps of 40 ns with the RF running and reads each step's last ten periods. Over that
range the output power spans 9.96 dB and stays within 0.14 dB of the fitted law, with Vk = 0.044 V
(rows ctrl_span and ctrl_fit). PAE counts the VDRV power and the available input power, which stay
nearly the same at every step, so PAE falls with the output power. At 0.6 V the output power
(7.4 dBm) is below the 8 dBm available input, so PAE is negative there.

.. include:: datasheet_supply.rst

Results
-------

The table below gives every row of the specification and of the project at each corner that its
configuration judges it at. Each figure is the worst that its run gave, over the
mismatch samples where the row has any. Status is signoff's word for that figure against the
limit. Source says what the figure was simulated on:

- "schematic blocks with the extracted core" is the whole circuit, with the drawn switch core's
  extracted netlist (capacitance, with the wire resistances that the layout script computes in
  series) and every other block as a schematic on SKY130 transistors.
- "schematic blocks" is a bench of blocks without the core (the rail, the bias, the trim pair).
- "extracted core alone" is the core's own configuration, whose row drives the core's input
  through the driver's output resistance.
- "drawn core's geometry" is a resistance that the layout script computes from its drawing with
  the kit's typical sheet and contact resistances, which no corner changes, so its corner reads
  "any".
- "model" is the Python model of the Class-E stage.

Run names the bench, the corner and the commit of the run in the record. The record was made on
2026-12-25. Every bench that holds navec_rail ran on commit 320f420: the redrawn core (M2 at 5280
um, 40 x 40 um MIM units, the board load at 14 ohm), the driver's rest bias a fifth below its trip
(see "Drive dropout at a slow, cold crossing") and the rail's shunt tail at 120/2 um (see "Thin
oxide in the rail over a VDRV ramp"). The bias and stack benches and the core's configuration, which
do not hold the rail, ran on commit 6bd7f34, and the trimpair bench on commit 7f96186, where the
circuits that they simulate are the same. No run of the record is marked "+modified". The commits
after 320f420 change only documents and the comments of tb/ramp_stress.py.

A row reads "not run" where the record holds no run of its bench at that corner. gate_rise and
gate_fall miss and stand in signoff/pending as out of reach, with three recorded attempts on the
present core and the analysis in "Gate edges on the drawn core". The two stretch rows miss at tt and gate nothing.

.. include:: datasheet_rows.rst

Runs
----

Every figure above comes from ``make record``, which runs ``python3 doc/datasheet.py record BENCH
CORNER`` for each bench at each corner that one of its rows is judged at. That command runs
``signoff sim CONFIG BENCH --corner CORNER -j 1`` with the configuration's own mismatch samples
where a mismatch row is judged at that corner, and with ``--samples 0`` elsewhere, since
``--corner`` would otherwise move the mismatch rows to every corner. The core's configuration
signoff/navec_core.toml is recorded the same way. The record keeps each run's folder in
build/record, and ``make datasheet`` writes the tables and plots of this page from it with no
simulation.

In the table below, Simulations counts the runs of the bench's deck, the plain one and one for
each sample. Simulated gives one simulation's transient length. It is the deck's tran stop time,
the sum of its transients where a deck runs several (rail_ramp runs four, stack six), or the
length that a command bench prints for its own transients (stress and trim). CPU s is the CPU
time of the run and of every simulator it started, user and system together, from the operating
system. Wall s is its elapsed time while up to ten runs and other work shared the machine's
eight cores, one simulator thread each. The stress bench runs two of its transients at once, so
its CPU time exceeds its wall time. Rows missed counts the rows that missed at their own
corners. A run moves every row of its bench to its corner, so signoff sim may exit 1 for a row that
is not judged there (pdc at ff_hot, for example), and such a figure is left out of the rows above.

.. include:: datasheet_runs.rst

Curves
------

.. figure:: datasheet_pout_pae.png

   Output power and PAE against VDDPA, drawn by doc/datasheet.py from the ctrl run at tt in the
   record (schematic blocks with the extracted core). The model's Pout at each corner is drawn
   from the model runs' model_sweep.csv where the record holds them, and the plot's title names
   the corners present. The dotted line is the specification's 15 dBm.

.. figure:: datasheet_waveforms.png

   Drain (RFOUT) and gate (G1) against VSS over the last four periods at full power, VDDPA 1.8 V,
   drawn by doc/datasheet.py from the waveforms that the pa run at tt in the record saves
   (schematic blocks with the extracted core). The drain peaks at 4.09 V, and G1's duty is 0.427.

.. figure:: loadpull.png

   Load-pull of the switch core, from ``make loadpull`` (tb/loadpull.py) on the schematic of
   navec_core at tt on commit 1ddaff0, before M1 grew to 2160 um and M2 was redrawn, and not from
   the record. The sweep on the present core's extracted netlist is a table in "Load-pull of the
   drawn core" (``python3 tb/loadpull.py --drawn`` on commit b5d7a6a). Its best point in the duty
   window is 10 ohm, and the board keeps 14 ohm (17.60 dBm and 30.8% there), since 10 ohm raises
   the switch's peak current beyond M2's knee at the slow corners.

.. figure:: navec_core.png

   The drawn switch core (the last driver stage, M1, M2 and the MIM pair), drawn by ``make
   layout-png`` from the GDS that layout/navec_core.py writes. "Drawn switch core" describes it.
   It is not from the record.

.. figure:: gmsk.png

   Spectrum of the GMSK record on the model, 270 kHz symbol rate and BT 0.3, during a supply ramp,
   from ``make gmsk``. It comes from the model alone, not from transistors, and not from the
   record.

What signoff says
-----------------

``signoff run signoff/navec_core.toml --release`` on commit e9bde8b gives SIGNOFF PASS for the
redrawn core, whose layout, netlist, benches and configuration have not changed since. DRC, LVS, extraction, the lock, the planted layout fault and the core's rows pass (its
output power, at least 16.14 dBm at ss_cold, and the five resistances of its geometry), and LEF,
the rebuilt views and the goals do not apply. Its notes say that antenna rules are not run, that
density rules run only on cells that ask for them, and that mismatch is not simulated on the core.

The whole circuit is not signed off. ``signoff run signoff/navec.toml --release -j 7`` was last
run on commit e3f4cde, before the driver's rest bias moved to a fifth below its trip and before the
rail's shunt tail shrank, and ended
SIGNOFF OPEN: the lock, both planted circuit faults and 42 of the 44 spec items passed, and the two
open items were gate_rise (116.12 ps) and gate_fall (91.29 ps) at ss_cold against 60 ps. Both
carry an out_of_reach key with their three records, which ``signoff help spec`` says may stand at
a release, and the release run reports them as open. The release run was not made again on the
present circuit. In the present record the same two rows are the only rows of the specification
that miss (116.0 ps and 91.35 ps), besides the two stretch rows, which gate nothing.
